* ------------------------------------------------------------------
* sense_latch.sp   StrongARM sense latch with NOR hold latch
* ------------------------------------------------------------------

.subckt sense_latch IN VREF STROBE Q VDD VSS

* tail and input pair
XMT   TAIL STROBE VSS  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMI   DP   IN     TAIL VSS sg13_lv_nmos w=0.40u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
XMR   DM   VREF   TAIL VSS sg13_lv_nmos w=0.40u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u

* cross-coupled pair
XMNA  ON   OP     DP   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMNB  OP   ON     DM   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPA  ON   OP     VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPB  OP   ON     VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* precharge
XMCA  ON   STROBE VDD  VDD sg13_lv_pmos w=0.20u l=0.13u as=0.058p ad=0.058p ps=0.98u pd=0.98u
XMCB  OP   STROBE VDD  VDD sg13_lv_pmos w=0.20u l=0.13u as=0.058p ad=0.058p ps=0.98u pd=0.98u
XMCC  DP   STROBE VDD  VDD sg13_lv_pmos w=0.20u l=0.13u as=0.058p ad=0.058p ps=0.98u pd=0.98u
XMCD  DM   STROBE VDD  VDD sg13_lv_pmos w=0.20u l=0.13u as=0.058p ad=0.058p ps=0.98u pd=0.98u

* output inverters
* Both sides see one equal gate, so the hold latch's state can't load ON and OP
* unequally and give the decision a hysteresis.
XMSP  S    ON     VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMSN  S    ON     VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMRP  R    OP     VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMRN  R    OP     VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* NOR hold latch, set by S
XMQP1 QA   R      VDD  VDD sg13_lv_pmos w=0.40u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
XMQP2 Q    QB     QA   VDD sg13_lv_pmos w=0.40u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
XMQN1 Q    R      VSS  VSS sg13_lv_nmos w=0.20u l=0.13u as=0.058p ad=0.058p ps=0.98u pd=0.98u
XMQN2 Q    QB     VSS  VSS sg13_lv_nmos w=0.20u l=0.13u as=0.058p ad=0.058p ps=0.98u pd=0.98u
XMBP1 QC   S      VDD  VDD sg13_lv_pmos w=0.40u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
XMBP2 QB   Q      QC   VDD sg13_lv_pmos w=0.40u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
XMBN1 QB   S      VSS  VSS sg13_lv_nmos w=0.20u l=0.13u as=0.058p ad=0.058p ps=0.98u pd=0.98u
XMBN2 QB   Q      VSS  VSS sg13_lv_nmos w=0.20u l=0.13u as=0.058p ad=0.058p ps=0.98u pd=0.98u

* power-up state, so that no operating point leaves the hold latch metastable
.ic v(Q)=0

.ends sense_latch
