* ------------------------------------------------------------------
* charge_pump.sp   current-steering charge pump of the DLL
* ------------------------------------------------------------------

.subckt charge_pump UP UPB DN DNB VCTRL VDUM NBIAS PBIAS VDD VSS

* Both sources always run and the steering pairs only pick the node, so the
* dummy node must sit at VCTRL. The switch widths set the charge that each
* pulse edge leaves on VCTRL, and 0.6 um against 0.3 um balances the two
* sides best over the lock range.

* up source, four PMOS units of 2.5 uA
XMPS1 sp    PBIAS VDD   VDD sg13_lv_pmos w=3.00u l=4.00u as=0.870p ad=0.870p ps=6.58u pd=6.58u
XMPS2 sp    PBIAS VDD   VDD sg13_lv_pmos w=3.00u l=4.00u as=0.870p ad=0.870p ps=6.58u pd=6.58u
XMPS3 sp    PBIAS VDD   VDD sg13_lv_pmos w=3.00u l=4.00u as=0.870p ad=0.870p ps=6.58u pd=6.58u
XMPS4 sp    PBIAS VDD   VDD sg13_lv_pmos w=3.00u l=4.00u as=0.870p ad=0.870p ps=6.58u pd=6.58u

* up steering pair
XMPU  VCTRL UPB   sp    VDD sg13_lv_pmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMPD  VDUM  UP    sp    VDD sg13_lv_pmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* down sink, four NMOS units of 2.5 uA
XMNS1 sn    NBIAS VSS   VSS sg13_lv_nmos w=1.00u l=4.00u as=0.290p ad=0.290p ps=2.58u pd=2.58u
XMNS2 sn    NBIAS VSS   VSS sg13_lv_nmos w=1.00u l=4.00u as=0.290p ad=0.290p ps=2.58u pd=2.58u
XMNS3 sn    NBIAS VSS   VSS sg13_lv_nmos w=1.00u l=4.00u as=0.290p ad=0.290p ps=2.58u pd=2.58u
XMNS4 sn    NBIAS VSS   VSS sg13_lv_nmos w=1.00u l=4.00u as=0.290p ad=0.290p ps=2.58u pd=2.58u

* down steering pair
XMND  VCTRL DN    sn    VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMNU  VDUM  DNB   sn    VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

.ends charge_pump
