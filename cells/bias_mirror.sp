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
* A long, narrow device with light degeneration, so the current rises faster
* than VCTRL and the fast end of the range reaches well past the lock point.
* VCTRL locks near 0.57 V at typical and 0.42 V at ff_hot, just above the
* buffer's floor.
XMV   pg    VCTRL vs    VSS sg13_lv_nmos w=0.80u l=2.50u as=0.232p ad=0.232p ps=2.18u pd=2.18u
XRV   vs    VSS   VSS   rhigh w=0.5u l=12u

* floor current, 0.15 of an NMOS unit, keeps the line running at VCTRL = 0
XMF   pg    IREF  VSS   VSS sg13_lv_nmos w=0.15u l=4.00u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* current reference of the legs, a third of each leg
XMG1  pg    pg    VDD   VDD sg13_lv_pmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMG2  ng    pg    VDD   VDD sg13_lv_pmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMG3  ng    ng    VSS   VSS sg13_lv_nmos w=2.00u l=0.50u as=0.580p ad=0.580p ps=4.58u pd=4.58u

* ------------------------------------------------------------------
* Replica legs, inside the loop
* ------------------------------------------------------------------
* Each diode has the line's starving length and a quarter of its width, so a
* line stage carries four times the leg current, twelve times the reference.
* The copies are wide for a low saturation voltage.
XMRC1 VBN_R pg    VDD   VDD sg13_lv_pmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMRC2 VBN_R pg    VDD   VDD sg13_lv_pmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMRC3 VBN_R pg    VDD   VDD sg13_lv_pmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMRN  VBN_R VBN_R VSS   VSS sg13_lv_nmos w=0.25u l=0.18u as=0.0725p ad=0.0725p ps=1.08u pd=1.08u
XMRD1 VBP_R ng    VSS   VSS sg13_lv_nmos w=2.00u l=0.50u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMRD2 VBP_R ng    VSS   VSS sg13_lv_nmos w=2.00u l=0.50u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMRD3 VBP_R ng    VSS   VSS sg13_lv_nmos w=2.00u l=0.50u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMRP  VBP_R VBP_R VDD   VDD sg13_lv_pmos w=0.315u l=0.15u as=0.0914p ad=0.0914p ps=1.21u pd=1.21u

* ------------------------------------------------------------------
* Array legs, outside the loop, drawn as the replica legs
* ------------------------------------------------------------------
XMAC1 VBN   pg    VDD   VDD sg13_lv_pmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMAC2 VBN   pg    VDD   VDD sg13_lv_pmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMAC3 VBN   pg    VDD   VDD sg13_lv_pmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMAN  VBN   VBN   VSS   VSS sg13_lv_nmos w=0.25u l=0.18u as=0.0725p ad=0.0725p ps=1.08u pd=1.08u
XMAD1 VBP   ng    VSS   VSS sg13_lv_nmos w=2.00u l=0.50u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMAD2 VBP   ng    VSS   VSS sg13_lv_nmos w=2.00u l=0.50u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMAD3 VBP   ng    VSS   VSS sg13_lv_nmos w=2.00u l=0.50u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMAP  VBP   VBP   VDD   VDD sg13_lv_pmos w=0.315u l=0.15u as=0.0914p ad=0.0914p ps=1.21u pd=1.21u

.ends bias_mirror
