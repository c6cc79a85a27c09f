* ------------------------------------------------------------------
* array_bias.sp   array starving biases servoed to the replica's
* ------------------------------------------------------------------

.subckt array_bias VBN_R VBP_R PBIAS VBN VBP VDD VSS

* ------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------
* 1 uA from the pump reference; every sink below is 1 uA per 4 um at L = 8
XBP   nbias PBIAS VDD   VDD sg13_lv_pmos w=1.20u l=4.00u
XBN   nbias nbias VSS   VSS sg13_lv_nmos w=4.00u l=8.00u

* ------------------------------------------------------------------
* N leg
* ------------------------------------------------------------------
* Sense of VBN_R, the steering tail. Three minimum fingers at the starving
* length put 1 fF on the replica node and track the line's current over
* corners, so the servo trims only mismatch.
XNS   nst   VBN_R VSS   VSS sg13_lv_nmos w=0.45u l=0.18u ng=3

* steering into PN, degenerated so the servo sees a gentle gain
XRN1  nst   nsa   VSS   rhigh w=0.5u l=10u
XRN2  nst   nsb   VSS   rhigh w=0.5u l=10u
XNSA  PN    TN    nsa   VSS sg13_lv_nmos w=4.00u l=0.50u
XNSB  VDD   NREF  nsb   VSS sg13_lv_nmos w=4.00u l=0.50u

* steering reference, two diodes at 0.3 uA, keeps the tail saturated
XNRP  NREF  PBIAS VDD   VDD sg13_lv_pmos w=0.36u l=4.00u
XNR1  NREF  NREF  nr2   VSS sg13_lv_nmos w=1.00u l=1.00u
XNR2  nr2   nr2   VSS   VSS sg13_lv_nmos w=1.00u l=1.00u

* Leg, 2.5 times the steered current. At ratio 2 the node diode's larger
* drain voltage took x to 0.65 at ss_cold, and mismatch then asked for more
* than the pair can steer. L = 1 um keeps the ratio over drain voltage, and
* fingers of 6 um keep it at all: one 24 um finger mirrored 0.87, not 2.
XNP   PN    PN    VDD   VDD sg13_lv_pmos w=12.0u l=1.00u ng=2
XNL   VBN   PN    VDD   VDD sg13_lv_pmos w=30.0u l=1.00u ng=5

* Diode of the array node, three sense fingers, so x = 0.4 is nominal. With
* the array's 110 pF of gates it puts the node pole near 65 kHz.
XND   VBN   VBN   VSS   VSS sg13_lv_nmos w=0.45u l=0.18u ng=3

* ------------------------------------------------------------------
* N servo
* ------------------------------------------------------------------
* The input gate (about 6 pF) sits behind 330 kohm, so VBN_R sees 3 uS at
* loop frequencies and no capacitance. Its gate leakage drops at most 20 uV
* across the resistor (ff_hot).
XRNI  VBN_R nr    VSS   rhigh w=0.5u l=110u

* Input pair: 968 um2 each for 0.18 mV offset sigma (3.9 mV um), weak
* inversion; ten fingers because wider ones read wrong in the kit's model.
XNA   nca   VBN   ntl   VSS sg13_lv_nmos w=88u l=11u ng=10
XNB   ncb   nr    ntl   VSS sg13_lv_nmos w=88u l=11u ng=10

* cascodes for a stage gain of several hundred, biased a diode above VBN
XNAC  na1   nvc   nca   VSS sg13_lv_nmos w=20u l=1.00u ng=2
XNBC  no1   nvc   ncb   VSS sg13_lv_nmos w=20u l=1.00u ng=2
XNVP  nvc   PBIAS VDD   VDD sg13_lv_pmos w=0.30u l=4.00u
XNVD  nvc   nvc   VBN   VSS sg13_lv_nmos w=10u l=1.00u

* tail, 1.2 uA
XNT   ntl   nbias VSS   VSS sg13_lv_nmos w=4.80u l=8.00u

* Load mirror in strong inversion (W/L = 0.25), so its mismatch counts a
* third as much as the pair's. The follower XNH drives its gates, which
* keeps the loads' gate leakage off the diode node and leaves them 0.3 V of
* drain headroom at ss_cold. Its W/L of 2 lifts the stage output far enough
* for the cascodes at ff_hot. The capacitor makes na1 the dominant pole of
* that local loop.
XNLA  na1   nm    VDD   VDD sg13_lv_pmos w=6.00u l=24u
XNLB  no1   nm    VDD   VDD sg13_lv_pmos w=6.00u l=24u
XNH   VDD   na1   nm    VSS sg13_lv_nmos w=4.00u l=2.00u
XNHS  nm    nbias VSS   VSS sg13_lv_nmos w=2.00u l=8.00u
XCNA  VDD   na1   cap_cmim w=26u l=26u

* Stage outputs held within a threshold of each other, and TN within a
* threshold of NREF. Without them the servo winds up to the rails while
* reset holds VCTRL on VDD, and dll_lock at ff_cold stopped at 204 ns with
* a timestep too small as it recovered.
XNW1  na1   na1   no1   VSS sg13_lv_nmos w=0.30u l=1.00u
XNW2  no1   no1   na1   VSS sg13_lv_nmos w=0.30u l=1.00u
XKN1  TN    TN    NREF  VSS sg13_lv_nmos w=0.30u l=1.00u
XKN2  NREF  NREF  TN    VSS sg13_lv_nmos w=0.30u l=1.00u

* Second stage: follower and twice the load at twice its current, so its
* balance matches the mirror. The doubled current moves the TN pole up and
* halved the systematic error at ff_hot (0.12 to 0.06%).
XNF   VDD   no1   n2    VSS sg13_lv_nmos w=4.00u l=2.00u
XNFS  n2    nbias VSS   VSS sg13_lv_nmos w=2.00u l=8.00u
XN2   TN    n2    VDD   VDD sg13_lv_pmos w=12.0u l=24u
XN2S  TN    nbias VSS   VSS sg13_lv_nmos w=4.80u l=8.00u

* Compensation. The Miller capacitor (about 130 pF) makes the servo an
* integrator that crosses over (3.9 to 7.8 kHz) below the array node pole,
* which the pixels' 1 pF bias capacitors behind their feeds (about 1 nF in
* all) bring down near 10 kHz; a lighter load only adds margin. At a
* quarter of this area the margin fell to 33.5 deg at ff_hot and the array
* was still 8% off 100 us after power-up. The resistor, about twice 1/gm of
* the second stage, only moves the right-half-plane zero out. At 600 kohm
* its zero cancelled the node pole, and a 50 pF load then oscillated. 1.9 pF
* on TN holds the second stage's local loop under its follower pole, which
* oscillates without it.
XCNT  TN    VSS   cap_cmim w=36u l=36u
XRNZ  TN    ncz   VSS   rhigh w=0.5u l=48u
XCN   ncz   no1   cap_cmim w=300u l=300u

* ------------------------------------------------------------------
* P leg
* ------------------------------------------------------------------
* sense of VBP_R, three minimum fingers at the starving length
XPS   pst   VBP_R VDD   VDD sg13_lv_pmos w=0.45u l=0.15u ng=3

* Steering into NPD, pair wells on their own sources. The P loop has less
* phase to spare at ff_hot, so this pair is degenerated four times as hard
* as the N pair (34 deg at ff_hot with 16 um).
XRP1  pst   psa   VSS   rhigh w=0.5u l=40u
XRP2  pst   psb   VSS   rhigh w=0.5u l=40u
XPSA  NPD   TP    psa   psa sg13_lv_pmos w=4.00u l=0.50u
XPSB  VSS   PREF  psb   psb sg13_lv_pmos w=4.00u l=0.50u

* steering reference, two diodes below VDD at 0.3 uA
XPRN  PREF  nbias VSS   VSS sg13_lv_nmos w=1.20u l=8.00u
XPR1  PREF  PREF  pr2   pr2 sg13_lv_pmos w=2.00u l=1.00u
XPR2  pr2   pr2   VDD   VDD sg13_lv_pmos w=2.00u l=1.00u

* leg, 2.5 times the steered current, as in the N leg
XPN   NPD   NPD   VSS   VSS sg13_lv_nmos w=2.00u l=1.00u
XPL   VBP   NPD   VSS   VSS sg13_lv_nmos w=5.00u l=1.00u

* diode of the array node, three sense fingers
XPD   VBP   VBP   VDD   VDD sg13_lv_pmos w=0.45u l=0.15u ng=3

* ------------------------------------------------------------------
* P servo
* ------------------------------------------------------------------
* Same amplifier as the N servo, with a 180 pF Miller capacitor (crossover
* 2.8 to 6.1 kHz), because the P loop has less phase to spare. VBP_R
* stays between 0.38 and 0.87 V, where an NMOS pair has headroom at every
* corner and a PMOS pair has none at ss_cold.
XRPI  VBP_R pr    VSS   rhigh w=0.5u l=110u
XPA   pca   VBP   ptl   VSS sg13_lv_nmos w=88u l=11u ng=10
XPB   pcb   pr    ptl   VSS sg13_lv_nmos w=88u l=11u ng=10
XPAC  pa1   pvc   pca   VSS sg13_lv_nmos w=20u l=1.00u ng=2
XPBC  po1   pvc   pcb   VSS sg13_lv_nmos w=20u l=1.00u ng=2
XPVP  pvc   PBIAS VDD   VDD sg13_lv_pmos w=0.30u l=4.00u
XPVD  pvc   pvc   VBP   VSS sg13_lv_nmos w=10u l=1.00u
XPT   ptl   nbias VSS   VSS sg13_lv_nmos w=4.80u l=8.00u
XPLA  pa1   pm    VDD   VDD sg13_lv_pmos w=6.00u l=24u
XPLB  po1   pm    VDD   VDD sg13_lv_pmos w=6.00u l=24u
XPH   VDD   pa1   pm    VSS sg13_lv_nmos w=4.00u l=2.00u
XPHS  pm    nbias VSS   VSS sg13_lv_nmos w=2.00u l=8.00u
XCPA  VDD   pa1   cap_cmim w=26u l=26u
XPW1  pa1   pa1   po1   VSS sg13_lv_nmos w=0.30u l=1.00u
XPW2  po1   po1   pa1   VSS sg13_lv_nmos w=0.30u l=1.00u
XKP1  TP    TP    PREF  VSS sg13_lv_nmos w=0.30u l=1.00u
XKP2  PREF  PREF  TP    VSS sg13_lv_nmos w=0.30u l=1.00u
XPF   VDD   po1   p2    VSS sg13_lv_nmos w=4.00u l=2.00u
XPFS  p2    nbias VSS   VSS sg13_lv_nmos w=2.00u l=8.00u
XP2   TP    p2    VDD   VDD sg13_lv_pmos w=12.0u l=24u
XP2S  TP    nbias VSS   VSS sg13_lv_nmos w=4.80u l=8.00u
XCPT  TP    VSS   cap_cmim w=36u l=36u
XRPZ  TP    pcz   VSS   rhigh w=0.5u l=48u
XCP   pcz   po1   cap_cmim w=350u l=350u

.ends array_bias
