* ------------------------------------------------------------------
* line_stage.sp   current-starved inverter of the fine line
* ------------------------------------------------------------------

.subckt line_stage IN OUT VBN VBP VDD VSS

* starving devices
XMPS  PS   VBP  VDD  VDD sg13_lv_pmos w=1.20u l=0.15u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMNS  NS   VBN  VSS  VSS sg13_lv_nmos w=0.80u l=0.18u as=0.232p ad=0.232p ps=2.18u pd=2.18u

* inverter pair
XMP   OUT  IN   PS   VDD sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN   OUT  IN   NS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

.ends line_stage
