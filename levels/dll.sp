* ------------------------------------------------------------------
* dll.sp   delay-locked loop of the array periphery
* ------------------------------------------------------------------

.subckt dll CLK RST IREF VCTRL VBN VBP VDD VSS

* ------------------------------------------------------------------
* Replica line
* ------------------------------------------------------------------
* clock driver, a sharp rising edge into the lead-in as HIT gives in the pixel
XMD1P clkb  CLK   VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.290p ad=0.290p ps=2.58u pd=2.58u
XMD1N clkb  CLK   VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMD2P lin   clkb  VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.290p ad=0.290p ps=2.58u pd=2.58u
XMD2N lin   clkb  VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* lead-in and fine line on the replica legs, latches open as in a waiting pixel
XLINE lin ref fb q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+     VSS vbn_r vbp_r VDD VSS fine_line

* wire estimates of the two taps, kept equal
CWREF ref   VSS 1f
CWFB  fb    VSS 1f

* ------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------
XPFD  ref fb RST up upb dn dnb VDD VSS pfd
XCP   up upb dn dnb VCTRL vdum IREF pbias VDD VSS charge_pump
XBUF  VCTRL vdum vdum IREF VDD VSS replica_buffer
XLF   RST VCTRL VDD VSS loop_filter
XBM   VCTRL IREF pbias vbn_r vbp_r VBN VBP VDD VSS bias_mirror

.ends dll
