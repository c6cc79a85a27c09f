* ------------------------------------------------------------------
* charge_pump.sp   current-steering charge pump of the DLL
* ------------------------------------------------------------------

.subckt charge_pump UP UPB DN DNB VCTRL VDUM NBIAS PBIAS VDD VSS

* up source, twice the PBIAS leg; long channel for output resistance
XMPS  sp    PBIAS VDD   VDD sg13_lv_pmos w=4.00u l=1.00u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMPT  sp    PBIAS VDD   VDD sg13_lv_pmos w=4.00u l=1.00u as=1.160p ad=1.160p ps=8.58u pd=8.58u

* up steering pair
XMPU  VCTRL UPB   sp    VDD sg13_lv_pmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMPD  VDUM  UP    sp    VDD sg13_lv_pmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* down sink, twice the IREF diode
XMNS  sn    NBIAS VSS   VSS sg13_lv_nmos w=2.00u l=1.00u as=0.580p ad=0.580p ps=4.58u pd=4.58u
XMNT  sn    NBIAS VSS   VSS sg13_lv_nmos w=2.00u l=1.00u as=0.580p ad=0.580p ps=4.58u pd=4.58u

* down steering pair
XMND  VCTRL DN    sn    VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMNU  VDUM  DNB   sn    VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

.ends charge_pump
