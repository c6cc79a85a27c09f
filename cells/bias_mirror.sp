* ------------------------------------------------------------------
* bias_mirror.sp   control-voltage mirror and references of the DLL
* ------------------------------------------------------------------

.subckt bias_mirror VCTRL IREF PBIAS VBN_R VBP_R VBN VBP VREF VDD VSS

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
XMV   pg    VCTRL vs    VSS sg13_lv_nmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XRV   vs    VSS   VSS   rhigh w=0.5u l=34u

* floor current, half an NMOS unit, bounds the longest delay
XMF   pg    IREF  VSS   VSS sg13_lv_nmos w=0.50u l=4.00u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* current reference of the legs, a quarter of each leg
XMG1  pg    pg    VDD   VDD sg13_lv_pmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMG3  ng    pg    VDD   VDD sg13_lv_pmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMG4  ng    ng    VSS   VSS sg13_lv_nmos w=2.00u l=0.50u as=0.580p ad=0.580p ps=4.58u pd=4.58u

* ------------------------------------------------------------------
* Replica legs, inside the loop
* ------------------------------------------------------------------
* Each diode has the line's starving length and a quarter of its width, so a line
* stage carries four times the leg current. The copies run at a low saturation
* voltage so the legs can reach the rails.
XMRC1 VBN_R pg    VDD   VDD sg13_lv_pmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMRC2 VBN_R pg    VDD   VDD sg13_lv_pmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMRC3 VBN_R pg    VDD   VDD sg13_lv_pmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMRC4 VBN_R pg    VDD   VDD sg13_lv_pmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMRN  VBN_R VBN_R VSS   VSS sg13_lv_nmos w=0.20u l=0.18u as=0.058p ad=0.058p ps=0.98u pd=0.98u
XMRD1 VBP_R ng    VSS   VSS sg13_lv_nmos w=2.00u l=0.50u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMRD2 VBP_R ng    VSS   VSS sg13_lv_nmos w=2.00u l=0.50u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMRD3 VBP_R ng    VSS   VSS sg13_lv_nmos w=2.00u l=0.50u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMRD4 VBP_R ng    VSS   VSS sg13_lv_nmos w=2.00u l=0.50u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMRP  VBP_R VBP_R VDD   VDD sg13_lv_pmos w=0.30u l=0.15u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* ------------------------------------------------------------------
* Array legs, outside the loop, drawn as the replica legs
* ------------------------------------------------------------------
XMAC1 VBN   pg    VDD   VDD sg13_lv_pmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMAC2 VBN   pg    VDD   VDD sg13_lv_pmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMAC3 VBN   pg    VDD   VDD sg13_lv_pmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMAC4 VBN   pg    VDD   VDD sg13_lv_pmos w=4.00u l=0.50u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMAN  VBN   VBN   VSS   VSS sg13_lv_nmos w=0.20u l=0.18u as=0.058p ad=0.058p ps=0.98u pd=0.98u
XMAD1 VBP   ng    VSS   VSS sg13_lv_nmos w=2.00u l=0.50u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMAD2 VBP   ng    VSS   VSS sg13_lv_nmos w=2.00u l=0.50u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMAD3 VBP   ng    VSS   VSS sg13_lv_nmos w=2.00u l=0.50u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMAD4 VBP   ng    VSS   VSS sg13_lv_nmos w=2.00u l=0.50u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMAP  VBP   VBP   VDD   VDD sg13_lv_pmos w=0.30u l=0.15u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* ------------------------------------------------------------------
* Latch reference
* ------------------------------------------------------------------
* rhigh divider, 1.6 uA at typical; split decoupling holds VREF at mid-supply
XRH   VDD   VREF  VSS   rhigh w=0.5u l=140u
XRL   VREF  VSS   VSS   rhigh w=0.5u l=140u
XCH   VREF  VDD   cap_cmim w=26u l=26u
XCL   VREF  VSS   cap_cmim w=26u l=26u

.ends bias_mirror
