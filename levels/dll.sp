* ------------------------------------------------------------------
* dll.sp   delay-locked loop of the array periphery
* ------------------------------------------------------------------

.subckt dll CLK RST IREF VCTRL VBN VBP VDD VSS

* ------------------------------------------------------------------
* Replica line
* ------------------------------------------------------------------
* The replica runs at half the clock rate, which halves the charge that the
* line switches. The divider output is high for one clock period, so both
* edges of the line can be compared with the next REF edge.
XDIV  CLK   RST   half  VDD VSS clock_divider

* clock driver, a sharp rising edge into the lead-in as HIT gives in the pixel
XMD1P clkb  half  VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.290p ad=0.290p ps=2.58u pd=2.58u
XMD1N clkb  half  VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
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
* Each edge of the line is compared in its own PFD and pump. XPFD takes
* the rising REF edge against the falling FB edge, XPFDN the falling REF
* edge against the rising FB edge. The inverters on the two taps are alike
* and both make a rising edge when they count, so their delay and the
* REF tap's duty error enter the two comparisons with opposite signs and
* cancel over a pair of periods.
XMRP  refn  ref   VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMRN  refn  ref   VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFP  fbn   fb    VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMFN  fbn   fb    VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

XPFD  ref   fbn   RST up  upb  dn  dnb  VDD VSS pfd
XPFDN refn  fb    RST upn upnb dnn dnnb VDD VSS pfd

* Each pump has its own dummy node and buffer, because the buffer's offset
* grows with the pumps' up-down mismatch current that it sinks, and that
* offset is charge shared onto VCTRL at every pulse.
XCP   up  upb  dn  dnb  VCTRL vdum  IREF pbias VDD VSS charge_pump
XCPN  upn upnb dnn dnnb VCTRL vdumn IREF pbias VDD VSS charge_pump
XBUF  VCTRL vdum  vdum  IREF VDD VSS replica_buffer
XBUFN VCTRL vdumn vdumn IREF VDD VSS replica_buffer
XLF   RST VCTRL VDD VSS loop_filter
XBM   VCTRL IREF pbias vbn_r vbp_r VBN VBP VDD VSS bias_mirror

.ends dll
