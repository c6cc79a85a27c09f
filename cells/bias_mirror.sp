* ------------------------------------------------------------------
* bias_mirror.sp   control-voltage mirror and references of the DLL
* ------------------------------------------------------------------

.subckt bias_mirror VCTRL IREF PBIAS VBN_R VBP_R VBN VBP VREF VDD VSS

* ------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------
* IREF diode, two units of 2.5 uA; every other current source is a unit copy
XMR1  IREF  IREF  VSS   VSS sg13_lv_nmos w=2.00u l=1.00u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMR2  IREF  IREF  VSS   VSS sg13_lv_nmos w=2.00u l=1.00u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XCR   IREF  VSS   cap_cmim w=10u l=10u

* PMOS reference for the pump's up source
XMB1  PBIAS IREF  VSS   VSS sg13_lv_nmos w=2.00u l=1.00u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMB2  PBIAS PBIAS VDD   VDD sg13_lv_pmos w=4.00u l=1.00u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XCB   PBIAS VDD   cap_cmim w=10u l=10u

* ------------------------------------------------------------------
* Control voltage to current
* ------------------------------------------------------------------
XMV   VBP_R VCTRL vs    VSS sg13_lv_nmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XRV   vs    VSS   VSS   rppd w=1.0u l=27u

* floor current, one unit, bounds the longest delay
XMF   VBP_R IREF  VSS   VSS sg13_lv_nmos w=2.00u l=1.00u as=0.580p ad=0.580p ps=4.58u pd=4.58u

* ------------------------------------------------------------------
* Replica legs, inside the loop
* ------------------------------------------------------------------
* Every diode has the line's starving length and half its width, so a line
* stage carries twice the leg current.
XMRP  VBP_R VBP_R VDD   VDD sg13_lv_pmos w=0.35u l=0.30u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRC  VBN_R VBP_R VDD   VDD sg13_lv_pmos w=0.35u l=0.30u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRN  VBN_R VBN_R VSS   VSS sg13_lv_nmos w=0.15u l=0.50u as=0.043p ad=0.043p ps=0.88u pd=0.88u

* ------------------------------------------------------------------
* Array legs, outside the loop
* ------------------------------------------------------------------
XMAC  VBN   VBP_R VDD   VDD sg13_lv_pmos w=0.35u l=0.30u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAN  VBN   VBN   VSS   VSS sg13_lv_nmos w=0.15u l=0.50u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMAD  VBP   VBN_R VSS   VSS sg13_lv_nmos w=0.15u l=0.50u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMAP  VBP   VBP   VDD   VDD sg13_lv_pmos w=0.35u l=0.30u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------
* Latch reference
* ------------------------------------------------------------------
* rhigh divider, 1.6 uA at typical; split decoupling holds VREF at mid-supply
XRH   VDD   VREF  VSS   rhigh w=0.5u l=140u
XRL   VREF  VSS   VSS   rhigh w=0.5u l=140u
XCH   VREF  VDD   cap_cmim w=26u l=26u
XCL   VREF  VSS   cap_cmim w=26u l=26u

.ends bias_mirror
