* ------------------------------------------------------------------
* line_stage.sp   current-starved inverter of the fine line
* ------------------------------------------------------------------

.subckt line_stage IN OUT VBN VBP VDD VSS

* starving devices
XMPS  PS   VBP  VDD  VDD sg13_lv_pmos w=1.26u l=0.15u as=0.3654p ad=0.3654p ps=3.1u pd=3.1u
XMNS  NS   VBN  VSS  VSS sg13_lv_nmos w=1.00u l=0.18u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* inverter pair
* Only wide enough to pass the starving current with little drop, because its
* gates are most of the node capacitance that the replica switches every period.
XMP   OUT  IN   PS   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMN   OUT  IN   NS   VSS sg13_lv_nmos w=0.36u l=0.13u as=0.104p ad=0.104p ps=1.28u pd=1.28u

.ends line_stage
