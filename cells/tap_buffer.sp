* ------------------------------------------------------------------
* tap_buffer.sp   tap inverter on every line node
* ------------------------------------------------------------------

.subckt tap_buffer IN OUT VDD VSS
XMP   OUT  IN   VDD  VDD sg13_lv_pmos w=0.20u l=0.13u as=0.058p ad=0.058p ps=0.98u pd=0.98u
XMN   OUT  IN   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends tap_buffer
