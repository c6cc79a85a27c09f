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
XMPS  PS   VBP  VDD  VDD sg13_lv_pmos w=4.00u l=0.15u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNS  NS   VBN  VSS  VSS sg13_lv_nmos w=3.20u l=0.18u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u

* inverter pair
* Its gates and drains are most of the node capacitance that the replica
* switches every period, so it is only 1.5 times the narrowest pair that
* still reaches 0.7 of a period at ss_cold (0.60/0.36 um gave 0.72).
XMP   OUT  IN   PS   VDD sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMN   OUT  IN   NS   VSS sg13_lv_nmos w=0.54u l=0.13u as=0.1836p ad=0.1836p ps=1.76u pd=1.76u

.ends line_stage
