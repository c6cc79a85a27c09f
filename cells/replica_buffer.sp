* ------------------------------------------------------------------
* replica_buffer.sp   unity-gain buffer for the charge-pump dummy
* ------------------------------------------------------------------

.subckt replica_buffer INP INN OUT NBIAS VDD VSS

* tail, four IREF units; long channel keeps its saturation voltage low
XMT1  tail  NBIAS VSS   VSS sg13_lv_nmos w=2.00u l=1.00u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMT2  tail  NBIAS VSS   VSS sg13_lv_nmos w=2.00u l=1.00u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMT3  tail  NBIAS VSS   VSS sg13_lv_nmos w=2.00u l=1.00u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMT4  tail  NBIAS VSS   VSS sg13_lv_nmos w=2.00u l=1.00u as=0.580p ad=0.580p ps=4.58u pd=4.58u

* input pair, wide for a low gate drive so VCTRL can sit near the NMOS threshold
XMI1  mir   INP   tail  VSS sg13_lv_nmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMI2  OUT   INN   tail  VSS sg13_lv_nmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u

* mirror load
XML1  mir   mir   VDD   VDD sg13_lv_pmos w=2.00u l=0.50u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XML2  OUT   mir   VDD   VDD sg13_lv_pmos w=2.00u l=0.50u as=0.580p ad=0.580p ps=4.58u pd=4.58u

* output capacitor: sets the dominant pole and absorbs the pump current for
* the length of a pulse, 18 um square, 0.49 pF
XCO   OUT   VSS   cap_cmim w=18u l=18u

.ends replica_buffer
