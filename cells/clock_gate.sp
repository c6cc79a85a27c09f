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

* Five inverters after the NAND, so that CLKW follows CLK. The array load
* (30.3 pF, cestdc/design.py) sets the last stage, and the stages before it
* grow about 3.5 times each from the NAND's output.
* stage 1, fan-out near six on the NAND
XMD1  x1   x0   VDD  VDD sg13_lv_pmos w=36.00u l=0.13u ng=6 as=8.040p ad=6.840p ps=50.68u pd=38.28u
XMD2  x1   x0   VSS  VSS sg13_lv_nmos w=16.00u l=0.13u ng=4 as=3.840p ad=3.040p ps=25.92u pd=17.52u

* stage 2, taper 3.2
XMD3  x2   x1   VDD  VDD sg13_lv_pmos w=120.00u l=0.13u ng=20 as=24.000p ad=22.800p ps=140.00u pd=127.60u
XMD4  x2   x1   VSS  VSS sg13_lv_nmos w=48.00u l=0.13u ng=8 as=10.320p ad=9.120p ps=63.44u pd=51.04u

* stage 3, taper 3.4
XMD5  x3   x2   VDD  VDD sg13_lv_pmos w=408.00u l=0.13u ng=68 as=78.720p ad=77.520p ps=446.24u pd=433.84u
XMD6  x3   x2   VSS  VSS sg13_lv_nmos w=168.00u l=0.13u ng=28 as=33.120p ad=31.920p ps=191.04u pd=178.64u

* stage 4, taper 3.5
XMD7  x4   x3   VDD  VDD sg13_lv_pmos w=1440.00u l=0.13u ng=240 as=274.800p ad=273.600p ps=1543.60u pd=1531.20u
XMD8  x4   x3   VSS  VSS sg13_lv_nmos w=600.00u l=0.13u ng=100 as=115.200p ad=114.000p ps=650.40u pd=638.00u

* Last stage sized for CLKW edges under 100 ps at ss_hot on the array load
* (clock_insertion, 92 ps), PMOS 2.4 times wider for equal rise and fall.
* It is a taper of 3.7 on stage 4.
XMD9  CLKW x4   VDD  VDD sg13_lv_pmos w=5280.00u l=0.13u ng=880 as=1004.400p ad=1003.200p ps=5626.80u pd=5614.40u
XMD10 CLKW x4   VSS  VSS sg13_lv_nmos w=2196.00u l=0.13u ng=366 as=418.440p ad=417.240p ps=2347.48u pd=2335.08u

.ends clock_gate
