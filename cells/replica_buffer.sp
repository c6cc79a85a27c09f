* ------------------------------------------------------------------
* replica_buffer.sp   unity-gain buffer for the charge-pump dummy
* ------------------------------------------------------------------

.subckt replica_buffer INP INN OUT NBIAS VDD VSS

* tail, two NMOS units of 2.5 uA
XMT1  tail  NBIAS VSS   VSS sg13_lv_nmos w=1.00u l=4.00u as=0.290p ad=0.290p ps=2.58u pd=2.58u
XMT2  tail  NBIAS VSS   VSS sg13_lv_nmos w=1.00u l=4.00u as=0.290p ad=0.290p ps=2.58u pd=2.58u

* input pair, long against DIBL, whose gate drive sets the lowest VCTRL (about 0.4 V)
XMI1  mir   INP   tail  VSS sg13_lv_nmos w=8.00u l=2.00u as=2.320p ad=2.320p ps=16.58u pd=16.58u
XMI2  OUT   INN   tail  VSS sg13_lv_nmos w=8.00u l=2.00u as=2.320p ad=2.320p ps=16.58u pd=16.58u

* mirror load, wide so the output follows VCTRL up to about VDD - 0.25 V
XML1  mir   mir   VDD   VDD sg13_lv_pmos w=8.00u l=2.00u as=2.320p ad=2.320p ps=16.58u pd=16.58u
XML2  OUT   mir   VDD   VDD sg13_lv_pmos w=8.00u l=2.00u as=2.320p ad=2.320p ps=16.58u pd=16.58u

* output capacitor of 0.49 pF, the dominant pole, absorbs the pump current
* for the length of a pulse
XCO   OUT   VSS   cap_cmim w=18u l=18u

.ends replica_buffer
