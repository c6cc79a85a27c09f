* ------------------------------------------------------------------
* tap_buffer.sp   tap inverter on every line node
* ------------------------------------------------------------------

.subckt tap_buffer IN OUT VDD VSS
XMP   OUT  IN   VDD  VDD sg13_lv_pmos w=0.20u l=0.13u as=0.104p ad=0.104p ps=1.34u pd=1.34u
XMN   OUT  IN   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
.ends tap_buffer
