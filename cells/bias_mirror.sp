* ------------------------------------------------------------------
* bias_mirror.sp   control-voltage mirror of the DLL
* ------------------------------------------------------------------

.subckt bias_mirror VCTRL IREF PBIAS VBN_R VBP_R VBN VBP VDD VSS

* ------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------
* IREF diode, two NMOS units of 2.5 uA. The long channel keeps every copy
* within a few percent over the drain voltages of the pump and buffer.
XMR1  IREF  IREF  VSS   VSS sg13_lv_nmos w=1.00u l=4.00u as=0.290p ad=0.290p ps=2.58u pd=2.58u
XMR2  IREF  IREF  VSS   VSS sg13_lv_nmos w=1.00u l=4.00u as=0.290p ad=0.290p ps=2.58u pd=2.58u
XCR   IREF  VSS   cap_cmim w=10u l=10u

* PMOS reference for the pump's up source, one unit
XMB1  PBIAS IREF  VSS   VSS sg13_lv_nmos w=1.00u l=4.00u as=0.290p ad=0.290p ps=2.58u pd=2.58u
XMB2  PBIAS PBIAS VDD   VDD sg13_lv_pmos w=3.00u l=4.00u as=0.870p ad=0.870p ps=6.58u pd=6.58u
XCB   PBIAS VDD   cap_cmim w=10u l=10u

* ------------------------------------------------------------------
* Control voltage to current
* ------------------------------------------------------------------
* A thick-oxide device, wide so that it runs in weak inversion at the lock
* point. Its threshold keeps the ff lock points above 0.3 V (0.45 V at
* ff_hot) while ss_cold still locks at 0.72 V, and weak inversion gives
* nearly the same gain at every corner. The 5.8 kohm only limits the current
* with VCTRL on VDD.
XMV   pg    VCTRL vs    VSS sg13_hv_nmos w=12.00u l=0.50u ng=2
XRV   vs    VSS   VSS   rhigh w=0.5u l=2.0u

* floor current, 0.075 of an NMOS unit, keeps the line running at VCTRL = 0
* and slower than 1.4 periods at the ff corners
XMF   pg    IREF  VSS   VSS sg13_lv_nmos w=0.15u l=8.00u

* current reference of the legs, a third of each leg
* The mirrors carry 0.8 to 2.5 uA at the lock points. Narrow, they stay out
* of weak inversion, where drain-induced barrier lowering made the PMOS leg
* twice the NMOS leg at ff_hot with 8/0.5 um devices. Short, their gate
* capacitance keeps the pg and ng poles well above the loop's bandwidth.
XMG1  pg    pg    VDD   VDD sg13_lv_pmos w=0.50u l=0.50u
XMG2  ng    pg    VDD   VDD sg13_lv_pmos w=0.50u l=0.50u
XMG3  ng    ng    VSS   VSS sg13_lv_nmos w=0.30u l=0.50u

* ------------------------------------------------------------------
* Replica legs, inside the loop
* ------------------------------------------------------------------
* Each diode has the line's starving length and an eighth of its width, so
* a stage carries eight times the leg current, 24 times the reference. The
* NMOS diode is narrower still (0.28 against 0.40 um), which brings the
* falling stage delay within 4.7% of the rising one at every corner.
XMRC1 VBN_R pg    VDD   VDD sg13_lv_pmos w=0.50u l=0.50u
XMRC2 VBN_R pg    VDD   VDD sg13_lv_pmos w=0.50u l=0.50u
XMRC3 VBN_R pg    VDD   VDD sg13_lv_pmos w=0.50u l=0.50u
XMRN  VBN_R VBN_R VSS   VSS sg13_lv_nmos w=0.28u l=0.18u
XMRD1 VBP_R ng    VSS   VSS sg13_lv_nmos w=0.30u l=0.50u
XMRD2 VBP_R ng    VSS   VSS sg13_lv_nmos w=0.30u l=0.50u
XMRD3 VBP_R ng    VSS   VSS sg13_lv_nmos w=0.30u l=0.50u
XMRP  VBP_R VBP_R VDD   VDD sg13_lv_pmos w=0.50u l=0.15u

* ------------------------------------------------------------------
* Array legs, outside the loop
* ------------------------------------------------------------------
* servoed copies of VBN_R and VBP_R, which also supply the array's leakage
XAB   VBN_R VBP_R PBIAS VBN VBP VDD VSS array_bias

.ends bias_mirror
