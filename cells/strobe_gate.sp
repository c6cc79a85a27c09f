* ------------------------------------------------------------------
* strobe_gate.sp   one-strobe gate of the pixel
* ------------------------------------------------------------------

.subckt strobe_gate HITD WIN CLKW CLR EN STROBE DONE VDD VSS

* ------------------------------------------------------------------
* Arm: HITD . WIN . !DONE
* ------------------------------------------------------------------
XMa1 armb  HITD  VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMa2 armb  WIN   VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMa3 armb  doneb VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* HITD at the top of the stack sets the decision instant, so it gets the widest device
XMa4 armb  HITD  arm1  VSS sg13_lv_nmos w=0.45u l=0.13u as=0.131p ad=0.131p ps=1.48u pd=1.48u
XMa5 arm1  WIN   arm2  VSS sg13_lv_nmos w=0.45u l=0.13u as=0.131p ad=0.131p ps=1.48u pd=1.48u
XMa6 arm2  doneb VSS   VSS sg13_lv_nmos w=0.45u l=0.13u as=0.131p ad=0.131p ps=1.48u pd=1.48u

* ------------------------------------------------------------------
* Decision latch, transparent while CLKW is low
* ------------------------------------------------------------------
* local inverted clock, minimum size: it is the only pixel node that toggles every period
XMc1 clkwb CLKW  VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMc2 clkwb CLKW  VSS   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u

* input transmission gate
XMt1 latch clkwb armb  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMt2 latch CLKW  armb  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* EN drives the NAND below and the capture register clock
XMe1 EN    latch VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMe2 EN    latch VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* hold loop, closed while CLKW is high
XMk1 hold  EN    VDD   VDD sg13_lv_pmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u
XMk2 hold  EN    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u
XMk3 latch CLKW  hold  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u
XMk4 latch clkwb hold  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u

* ------------------------------------------------------------------
* Strobe: EN . CLKW, driver for sixteen sense latches
* ------------------------------------------------------------------
XMs1 strobeb EN   VDD  VDD sg13_lv_pmos w=1.00u l=0.13u as=0.290p ad=0.290p ps=2.58u pd=2.58u
XMs2 strobeb CLKW VDD  VDD sg13_lv_pmos w=1.00u l=0.13u as=0.290p ad=0.290p ps=2.58u pd=2.58u
* CLKW at the bottom of the stack: the strobe edge does not wait for the middle node
XMs3 strobeb EN   s1   VSS sg13_lv_nmos w=2.40u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMs4 s1      CLKW VSS  VSS sg13_lv_nmos w=2.40u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u

* about 40 fF of latch clock gates and wire; CLKW to STROBE sits inside the
* coarse-fine boundary budget, so this stage is sized for delay, not power
XMd1 STROBE strobeb VDD VDD sg13_lv_pmos w=4.00u l=0.13u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMd2 STROBE strobeb VSS VSS sg13_lv_nmos w=2.00u l=0.13u as=0.580p ad=0.580p ps=4.58u pd=4.58u

* ------------------------------------------------------------------
* DONE flag: set by STROBE, cleared by CLR
* ------------------------------------------------------------------
XMn1 doneb_p STROBE VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn2 doneb   DONE   doneb_p VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn3 doneb   STROBE VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn4 doneb   DONE   VSS   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u

XMn5 done_p  CLR    VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn6 DONE    doneb  done_p VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn7 DONE    CLR    VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn8 DONE    doneb  VSS   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u

.ends strobe_gate
