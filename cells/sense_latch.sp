* ------------------------------------------------------------------
* sense_latch.sp   track-and-latch sense amplifier with NAND hold
* ------------------------------------------------------------------

.subckt sense_latch IN VREF STROBE Q VDD VSS

* strobe phases
XMSBP  STB  STROBE VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMSBN  STB  STROBE VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMENP  EN   STB    VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMENN  EN   STB    VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMEBP  ENB  EN     VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMEBN  ENB  EN     VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* track switches
* A and B follow IN and VREF while STROBE is low and are cut off at its rising
* edge; the regenerative pair is enabled two gate delays later, from the rails.
* An input pair gated at VREF has no overdrive at 1.08 V and -20 C, and a
* StrongARM built on one reads rising and falling line nodes over 100 ps apart.
XMTAN  IN   STB    A    VSS sg13_lv_nmos w=0.20u l=0.13u as=0.058p ad=0.058p ps=0.98u pd=0.98u
XMTAP  IN   STROBE A    VDD sg13_lv_pmos w=0.40u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
XMTBN  VREF STB    B    VSS sg13_lv_nmos w=0.20u l=0.13u as=0.058p ad=0.058p ps=0.98u pd=0.98u
XMTBP  VREF STROBE B    VDD sg13_lv_pmos w=0.40u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u

* regenerative pair
* Each side has its own foot and head, so the idle pair gives A no path into B.
XMLNA  A    B      NFA  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMLNB  B    A      NFB  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMLPA  A    B      PHA  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMLPB  B    A      PHB  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMFA   NFA  EN     VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMFB   NFB  EN     VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMHA   PHA  ENB    VDD  VDD sg13_lv_pmos w=0.40u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
XMHB   PHB  ENB    VDD  VDD sg13_lv_pmos w=0.40u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u

* gating, active low
* STROBE also gates, so the set and reset inputs close as soon as STROBE falls,
* before the track switches pull A and B back towards IN and VREF.
XMGAP1 SN   A      VDD  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMGAP2 SN   EN     VDD  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMGAP3 SN   STROBE VDD  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMGAN1 SN   A      GA   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMGAN2 GA   EN     GC   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMGAN3 GC   STROBE VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMGBP1 RN   B      VDD  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMGBP2 RN   EN     VDD  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMGBP3 RN   STROBE VDD  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMGBN1 RN   B      GB   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMGBN2 GB   EN     GD   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMGBN3 GD   STROBE VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* NAND hold latch, set by SN
XMQP1  Q    SN     VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMQP2  Q    QB     VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMQN1  Q    SN     QS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMQN2  QS   QB     VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMBP1  QB   RN     VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMBP2  QB   Q      VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMBN1  QB   RN     BS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMBN2  BS   Q      VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* power-up state, so that no operating point leaves the hold latch metastable
.ic v(Q)=0

.ends sense_latch
