* ------------------------------------------------------------------
* strobe_gate.sp   one-strobe gate of the pixel
* ------------------------------------------------------------------

.subckt strobe_gate HIT WIN CLKW CLR EN STROBE VBN VBP VDD VSS

* ------------------------------------------------------------------
* Arm: HIT . WIN . !STROBE, starved
* ------------------------------------------------------------------
* The arm gate is starved from the line's own biases, so its delay holds
* over the corners as the lead-in's does and makes up the locked part of the
* boundary offset. Its starving devices are the line stage's, which carry
* the line's current.
XMa7 ap    VBP     VDD   VDD sg13_lv_pmos w=4.00u l=0.15u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMa8 an    VBN     VSS   VSS sg13_lv_nmos w=3.20u l=0.18u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u
* HIT PMOS small: it only restores armb, and HIT also drives the lead-in
XMa1 armb  HIT     ap    VDD sg13_lv_pmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
* WIN and !STROBE are static during a conversion
XMa2 armb  WIN     ap    VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMa3 armb  strobeb ap    VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* wide, so that the stack adds little to the starving device
XMa4 armb  HIT     arm1  VSS sg13_lv_nmos w=1.20u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMa5 arm1  WIN     arm2  VSS sg13_lv_nmos w=1.20u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMa6 arm2  strobeb an    VSS sg13_lv_nmos w=1.20u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u

* ------------------------------------------------------------------
* Decision latch, transparent while CLKW is low
* ------------------------------------------------------------------
* local inverted clock, minimum size: it is the only pixel node that toggles every period
XMc1 clkwb CLKW  VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMc2 clkwb CLKW  VSS   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u

* input transmission gate, narrow: its CLKW gate is pixel clock load, and
* it only passes armb onto the latch node and EN's gates
XMt1 latch clkwb armb  VSS sg13_lv_nmos w=0.40u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
XMt2 latch CLKW  armb  VDD sg13_lv_pmos w=0.40u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u

* EN drives the NAND below and the capture register clock
XMe1 EN    latch VDD   VDD sg13_lv_pmos w=1.60u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
XMe2 EN    latch VSS   VSS sg13_lv_nmos w=0.80u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u

* hold loop, closed while CLKW is high
* A HIT that arrives with the closing edge leaves the latch undecided, and
* STROBE and the capture follow EN however late it resolves. The loop is
* inverter is wide, so that it regenerates inside the 150 ps for which the
* count at the pixel holds after the edge; the loop's switches are narrow,
* since their CLKW gate is pixel clock load and they only feed the small
* latch node.
XMk1 hold  EN    VDD   VDD sg13_lv_pmos w=1.20u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMk2 hold  EN    VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMk3 latch CLKW  hold  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMk4 latch clkwb hold  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* ------------------------------------------------------------------
* Strobe: set by EN . CLKW, held until CLR
* ------------------------------------------------------------------
* STROBE rises at the strobed CLKW edge and stays high until CLR, so the
* sense latches stay closed after the edge and STROBE is also the pixel's
* DONE flag. strobeb = !(EN . CLKW + STROBE . !CLR)
XMr1 clrb    CLR     VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMr2 clrb    CLR     VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u

* the pull-up only restores strobeb after CLR
XMs1 sp      EN      VDD  VDD sg13_lv_pmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* CLKW PMOS narrow: pixel clock load
XMs2 sp      CLKW    VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMs3 strobeb STROBE  sp   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMs4 strobeb clrb    sp   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* CLKW is the late input, next to the output. The pull-down is narrow on
* purpose: the strobe delay it sets grows at ss as the sense latches' lag
* does, which holds the in-pixel latency within its spread. XMs5 carries
* the pixel's largest CLKW gate, so it is narrowed to keep the pixel under
* 4 fF of clock load; XMs6 (EN, static by the edge) is widened to keep the
* stack's pull-down near the old strength.
XMs5 strobeb CLKW    s1   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMs6 s1      EN      VSS  VSS sg13_lv_nmos w=2.30u l=0.13u as=0.667p ad=0.667p ps=5.18u pd=5.18u
XMs7 strobeb STROBE  s2   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u
XMs8 s2      clrb    VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u

* about 30 fF of latch clock gates and wire; CLKW to STROBE sits inside the
* coarse-fine boundary budget, so this stage is sized for delay, not power
XMd1 STROBE strobeb VDD VDD sg13_lv_pmos w=4.00u l=0.13u as=1.160p ad=1.160p ps=8.58u pd=8.58u
XMd2 STROBE strobeb VSS VSS sg13_lv_nmos w=2.00u l=0.13u as=0.580p ad=0.580p ps=4.58u pd=4.58u

.ends strobe_gate
