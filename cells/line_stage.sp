* ------------------------------------------------------------------
* line_stage.sp   current-starved inverter of the fine line
* ------------------------------------------------------------------

.subckt line_stage IN OUT VBN VBP VDD VSS

* starving devices
* Wide, so that with their gates near the rails they add little to the pair's
* own resistance: the line's fastest setting at ss_cold (1.08 V, -20 C) is
* 0.66 of a period with the gates 0.1 V inside the rails, against 0.94 with
* 1.26/1.0 um. Their drains barely swing, so the width costs no edge charge,
* only gate area on the bias lines. Two fingers each, drain shared.
XMPS  PS   VBP  VDD  VDD sg13_lv_pmos w=4.00u l=0.15u ng=2
XMNS  NS   VBN  VSS  VSS sg13_lv_nmos w=3.20u l=0.18u ng=2

* inverter pair
* Its gates and drains are most of the node capacitance that the replica
* switches every period, so it is only 1.5 times the narrowest pair that
* still reaches 0.7 of a period at ss_cold (0.60/0.36 um gave 0.72).
XMP   OUT  IN   PS   VDD sg13_lv_pmos w=0.90u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
XMN   OUT  IN   NS   VSS sg13_lv_nmos w=0.54u l=0.13u as=0.157p ad=0.157p ps=1.66u pd=1.66u

.ends line_stage
