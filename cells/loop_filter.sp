* ------------------------------------------------------------------
* loop_filter.sp   loop capacitor and reset switch of the DLL
* ------------------------------------------------------------------

.subckt loop_filter RST VCTRL VDD VSS

* loop capacitor, 1.0 pF, for a loop gain of 0.12 to 0.29 a cycle
XCL   VCTRL VSS   cap_cmim w=25.7u l=25.7u

* reset drive
XMIP  rstb  RST   VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIN  rstb  RST   VSS   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

* reset switch, pulls VCTRL to the fast rail within a few cycles
XMSW  VCTRL rstb  VDD   VDD sg13_lv_pmos w=1.00u l=0.13u as=0.290p ad=0.290p ps=2.58u pd=2.58u

.ends loop_filter
