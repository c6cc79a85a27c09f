* ------------------------------------------------------------------
* clock_gate.sp   window clock gate and array clock driver
* ------------------------------------------------------------------

.subckt clock_gate CLK CKEN CLKW VDD VSS

* ------------------------------------------------------------------
* Enable latch, transparent while CLK is low
* ------------------------------------------------------------------
* local CLK inverter, minimum: it only times the latch
XMI1 clkb CLK  VDD  VDD sg13_lv_pmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMI2 clkb CLK  VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* CLK itself turns the PMOS off at the rising edge, which keeps the hold
* window short for a CKEN that changes just after that edge
XMT1 m    clkb CKEN VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMT2 m    CLK  CKEN VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* storage inverter, minimum
XMB1 mb   m    VDD  VDD sg13_lv_pmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMB2 mb   m    VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* hold feedback while CLK is high, weakest devices
XMF1 f1   mb   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u
XMF2 m    clkb f1   VDD sg13_lv_pmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u
XMF3 m    CLK  f2   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u
XMF4 f2   mb   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u

* latched enable, sized for the NAND input below
XME1 en   mb   VDD  VDD sg13_lv_pmos w=1.00u l=0.13u as=0.290p ad=0.290p ps=2.58u pd=2.58u
XME2 en   mb   VSS  VSS sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ------------------------------------------------------------------
* AND with CLK and array driver
* ------------------------------------------------------------------
* NAND with CLK next to the output, since CLK is the late input
XMA1 x0   CLK  VDD  VDD sg13_lv_pmos w=4.00u l=0.13u ng=2 as=1.160p ad=0.760p ps=9.16u pd=4.76u
XMA2 x0   en   VDD  VDD sg13_lv_pmos w=4.00u l=0.13u ng=2 as=1.160p ad=0.760p ps=9.16u pd=4.76u
XMA3 x0   CLK  a1   VSS sg13_lv_nmos w=4.00u l=0.13u ng=2 as=1.160p ad=0.760p ps=9.16u pd=4.76u
XMA4 a1   en   VSS  VSS sg13_lv_nmos w=4.00u l=0.13u ng=2 as=1.160p ad=0.760p ps=9.16u pd=4.76u

* taper of about five a stage up to the 5 pF array load
XMD1 x1   x0   VDD  VDD sg13_lv_pmos w=36.00u l=0.13u ng=6 as=8.040p ad=6.840p ps=50.68u pd=38.28u
XMD2 x1   x0   VSS  VSS sg13_lv_nmos w=16.00u l=0.13u ng=4 as=3.840p ad=3.040p ps=25.92u pd=17.52u
XMD3 x2   x1   VDD  VDD sg13_lv_pmos w=180.00u l=0.13u ng=30 as=35.400p ad=34.200p ps=203.80u pd=191.40u
XMD4 x2   x1   VSS  VSS sg13_lv_nmos w=84.00u l=0.13u ng=14 as=17.160p ad=15.960p ps=101.72u pd=89.32u

* final stage sized for CLKW edges under 100 ps on 5 pF at ss_hot (bench
* clock_insertion), PMOS wider for equal rise and fall
XMD5 CLKW x2   VDD  VDD sg13_lv_pmos w=960.00u l=0.13u ng=160 as=183.600p ad=182.400p ps=1033.20u pd=1020.80u
XMD6 CLKW x2   VSS  VSS sg13_lv_nmos w=396.00u l=0.13u ng=66 as=76.440p ad=75.240p ps=433.48u pd=421.08u

.ends clock_gate
