======================================
cestdc design notes
======================================

Each note records a design failure met on the way, its cause and its fix.

1 Strobe gate
=============

1.1 Decision latch oscillated while CLKW was low
------------------------------------------------

The first strobe gate netlist gave a STROBE in every period, and EN rang while CLKW was low.
The transmission gates of the decision latch had their gate and source pins exchanged, so the
hold loop was never opened. The pins were put in ``d g s b`` order and the gate then gave
exactly one strobe per window (block run at tt, ``/tmp`` deck, CLKW with 200 ohm source).

1.2 CLKW to STROBE was too slow for the coarse-fine boundary
------------------------------------------------------------

With a minimum NAND and a 2.4 um driver the CLKW to STROBE delay was 137 ps at tt into 40 fF.
That delay adds to the boundary offset, which must lie inside one LSB. The NAND and driver were
sized for a fan-out near four (NAND 2.4 um pull-down, driver 4 um / 2 um), giving 99 ps. The
PMOS of the kit's low-voltage devices delivers about half the NMOS current (211 against
400 uA/um at tt), so the rising STROBE edge stays the slow one.


1.3 DONE powered up set and blocked the first window
----------------------------------------------------

In the first pixel run with the co-simulated logic, DONE came up high from the operating point,
so HIT never armed the decision latch and LOAD then took a stale thermometer as valid. CLR was
low during reset. window_ctrl now holds CLR high through reset and for one period after it, so
every DONE flag is cleared before the first window (Icarus logic bench updated to expect it).

1.4 Decision on the lead-in tap put the boundary offset past one LSB
--------------------------------------------------------------------

With the decision latch fed from the lead-in's tap, a block run at tt (photon stepped by 50 ps
around a CLKW edge, fixture bias) found the decision about 130 ps ahead of the edge and m = 2 at
the boundary, so the boundary offset b was two LSB. The latch setup, the tap inverter and CLKW to
STROBE add up to about 370 ps. The decision now takes HIT itself, one lead-in delay ahead of the
line zero, and the NAND3, the input gate and the EN inverter were widened. The same sweep now
reads m = 0 just before the decision and m = 16 just after it.

1.5 A HIT at the closing edge gave a late strobe at ss_hot
----------------------------------------------------------

In the conversion run at ss_hot, the photon 10 ps before the code boundary at edge 4 gave code
75 (c = 4, m = 4) instead of 63. HIT reached the decision latch as it closed, the latch stayed
undecided, and EN rose late (m = 4 puts the strobe about 0.5 ns after the edge), so STROBE
sampled the line late and the capture read the count after it had moved. The hold loop of the latch was a minimum inverter
and transmission gate, too weak to regenerate quickly at 1.08 V. It was widened to 1.2 um /
0.6 um and 0.6 um, so that the latch regenerates faster than the 150 ps for which the count at
the pixel holds. The same start then gave code 63, and the twelve starts at ss_hot were
within 1 LSB. The wider loop adds about 57 fC to a conversion (tdc_full at tt,
532 fC against 475 fC).


1.6 The boundary offset was negative at every corner
----------------------------------------------------

The first boundary_offset run (one pixel at the held lock point, the photon bisected through a
CLKW edge) gave b from -0.66 LSB (ff_cold) to -0.11 LSB (ss_cold), and -0.49 LSB at tt. The
sense latches read the line 180 ps (tt) to 255 ps (ss) before STROBE crosses half the supply,
because their input inverter charges node A slowly from the starved ramp, so the sampling
instant lay before the CLKW edge while the decision needed HIT 100 to 160 ps ahead of it. Four
changes were tried:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - starved copy of a line stage and an inverter ahead of the NAND3, latch loop rebuilt
     - at ss_cold HIT to EN took about 410 ps and EN rose after the CLKW edge
   * - arm NAND3 starved by the line stage's own starving devices, NAND pull-down 1.2 um
     - b 0.73 (ff_cold) and 0.79 LSB (ss_cold), latency -0.16 LSB at ss_cold
   * - starving devices 1.5 and 1.25 times wider
     - smaller b, but at ss_cold EN rose after the edge for photons up to 300 ps ahead of it
   * - the second, with the strobe NAND at 1.15 um and the HIT PMOS at 0.45 um
     - b 0.61 to 0.76 LSB, unlocked part 75 to 94 ps, latency within 0.13 LSB of t_lat

The last is in place. The arm gate's starving devices sit on the pixel's own bias nodes behind
the feeds of note 6.11.

1.7 The in-pixel latency was early and spread over the corners
--------------------------------------------------------------

The same first run put the line zero at -211 to -270 ps against the CLKW edge, a spread of 0.48
LSB around -240 ps, against the one t_lat of -200 ps, because the front end and the latches'
lag both slow down at ss while the strobe path did not follow them. The strobe NAND's pull-down
was narrowed from 2.4 to 1.15 um and its pull-up from 1.0 to 0.5 um, which moves CLKW to STROBE
from 106 to 141 ps at tt, from about 165 to 225 ps at ss and from about 76 to 100 ps at ff. The
zero now lies between -214 and -184 ps, and the gate's CLKW gate width fell from 5.25 to 3.5 um.

1.8 A photon just ahead of the capture boundary reads up to 3 LSB low
---------------------------------------------------------------------

A HIT that reaches the decision latch as CLKW rises leaves the latch node part-way, and EN
resolves late. STROBE follows EN, so the sense latches read the line late and the code comes out
low. The boundary_codes bench places photons 2 ps apart from 19 ps ahead of the capture boundary
to 3 ps past it, at CLKW edge 4 and at the window's last edge, and judges each code as conversion
does. Its single run at ss_hot on the circuit of commit 5866c4d found the boundary 304.0 ps
ahead of the CLKW edge and read codes 61 for the photons 19 to 5 ps ahead of the edge-4 boundary
(ideal 62), 60 at 3 ps ahead (ideal 62) and at 1 ps ahead (ideal 63), and 73 at 1 ps past it
(ideal 63). That
photon resolved so late that its capture took the count of the next period. The clean-clone
run at commit 45554f9 read the same codes at ss_hot. At ss_cold the photons ahead of the edge-4
boundary read up to 4 LSB low, and the two just past it, still strobed at edge 4, 5 and 6 LSB
low. At tt and ff_cold edge 4 reads within 1 LSB, and at ff_hot exactly. The 1 LSB row
(code_error_boundary) is not met and is listed with the late strobe (late_strobe). The photons
ahead of the last boundary read no valid code at all (note 1.12). Seven attempts at
the strobe gate are recorded in note 1.11.

1.9 The window's last code is 1 - b wide
----------------------------------------

A photon that arms EN after the window's last CLKW edge meets no further CLKW edge, because
window_ctrl drops CKEN on that edge, so it is never strobed, DONE stays low and its code is
invalid. The window's last code (127 in the 8-count window, 1023 in the full one) therefore spans
only 1 - b LSB, and its DNL is -b: -0.63 LSB at tt and -0.86 LSB at ss_hot with the b of
boundary_offset (0.46 to 0.86 LSB over the corners, single runs at commit 70e2040; 0.58 to 0.75
LSB before the strobe gate of note 1.10), before mismatch or jitter moves a pixel past it. An Icarus run of the shipped RTL around a behavioural pixel, which is not a committed bench,
gave the last code of each window about 0.3 LSB wide at tt, and the photons after it read
invalid. No committed bench meets the case: the logic testbench drives each pixel by the edge
that strobes it, and conversion and tdc_full place no photon in the last b of a window. Nothing
is changed yet; the dnl row is listed with it.

1.10 A pixel loaded CLKW with more than 4 fF
--------------------------------------------

A pixel presented 4.90 (ss_cold) to 5.57 fF (ff_hot) to CLKW against the 4 fF row, from 3.5 um of
CLKW gate in the strobe gate: the local inverter (0.45 um), the decision latch's input gate
(0.8 um) and hold loop (0.6 um), and the strobe NAND (0.5 and 1.15 um). Three attempts were run in
scratch copies of the circuit of commit c7dd2a8, with clock_load at every corner and
boundary_offset at the corners named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - CLKW load
     - line zero (t_lat was -197 ps)
     - b
   * - 1: the latch's input gate and hold loop at half width (0.4 and 0.3 um)
     - 4.01 (ss_cold) to 4.61 fF (ff_hot), not met
     - -200 (tt), -216 (ss_hot), -180 ps (ff_hot)
     - 0.37 to 0.62 LSB
   * - 2: the NAND's CLKW devices narrowed (0.3 and 0.6 um), its EN device widened to 2.3 um
     - 3.88 (ss_cold) to 4.33 fF (ff_hot), not met at tt and ff
     - -185 (tt), -186 (ss_hot), -169 ps (ff_hot)
     - 0.71 to 1.0004 LSB, over the 1 LSB row at ss_hot
   * - 3: both
     - 2.98 (ss_cold) to 3.36 fF (ff_hot), met
     - -185 (tt), -189 (ss_hot), -189 (ss_cold), -176 (ff_cold), -169 ps (ff_hot)
     - 0.47 to 0.86 LSB

The third is in the design (commit 70e2040), with the pixel's clock load design value at 3.4 fF,
which takes the array's CLKW load from 27.4 to 25.1 pF, and t_lat at -180 ps. Single runs of that
commit (``signoff sim``, one corner each) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - CLKW load
     - line zero
     - b
     - photon 10 ps ahead of the capture boundary
   * - tt
     - 3.17 fF
     - -186.2 ps
     - 0.63 LSB
     - strobed 75 ps late, stage 1 read as passed
   * - ss_hot
     - 2.99 fF
     - -190.9 ps
     - 0.86 LSB
     - 173 ps late, stage 1 read as passed
   * - ss_cold
     - 2.98 fF
     - -191.0 ps
     - 0.82 LSB
     - 262 ps late, stage 1 read as passed
   * - ff_cold
     - 3.36 fF
     - -176.6 ps
     - 0.46 LSB
     - 30 ps late, stage 1 not passed
   * - ff_hot
     - 3.36 fF
     - -169.7 ps
     - 0.48 LSB
     - 24 ps late, stage 1 not passed

The line zeros now lie within 0.09 LSB of t_lat, against 0.14 LSB before, and the late strobe of
note 1.8 is shorter. The cost is a larger b at the ss corners (0.86 against 0.75 LSB at ss_hot),
which narrows the window's last code there (note 1.9).

1.11 Seven attempts at the late strobe
--------------------------------------

The late strobe was traced in scratch copies of the boundary_offset deck at ss_hot (commit
5866c4d), with the pixel's lock point held, the capture boundary bisected to 0.3 ps and photons
swept from 80 ps ahead of it to 1 ps past it. On the present gate, EN of a photon 80 ps ahead of
the boundary crosses half the supply 12 ps before the CLKW edge, and EN of one 1 ps ahead 117 ps
after it. EN lags the latch node by 132 ps for a photon 60 ps ahead, because the latch node
follows the starved arm gate's slow ramp and EN carries the capture register's clock load as well
as the hold loop. The strobe's lateness grows by about 100 ps for each factor of e closer to the
boundary (100 ps at 22 ps ahead, 424 ps at 1 ps ahead). The table gives the worst code error of
the sweep over the photons ahead of the boundary, counted from a line zero moved by the change of
the strobe time of the photon 80 ps ahead, and the b that follows.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst error
     - b
     - Why it was not kept
   * - present gate
     - 4 LSB (1 ps ahead)
     - 0.86 LSB
     -
   * - 1: an inverter after the arm gate, so that the latch takes a sharp rising edge, and EN
       buffered from the latch
     - 4 LSB
     - 1.41 LSB
     - the inverter delays the decision and the buffer is weak against EN's load
   * - 2: the strobe NAND clocked by CLKW through two local inverters, so that EN has settled
       when the NAND's clock arrives, its pull-down widened to 2 um and the arm starving
       devices 1.5 times wider
     - 6 LSB
     - 0.84 LSB
     - EN still resolves up to 152 ps after the edge, and the sampling instant moves 38 ps later
   * - 3: the NAND and the hold loop fed from a lighter node of their own, EN from the hold node
     - 3 LSB
     - 0.51 LSB
     - EN, the capture clock, rises up to 628 ps after the edge and would take the next count
   * - 4: a keeper of two small inverters for the hold loop, closed on a delayed local clock
     - 5 LSB
     - 0.94 LSB
     - the lateness is not shorter, and the sampling instant moves 35 ps later
   * - 5: two inverters ahead of a 0.6 um input gate, so that the latch takes a sharp falling
       edge, the keeper of attempt 4, EN's driver 2.4 um / 1.2 um, arm starving devices 1.5
       times wider
     - 3 LSB
     - 1.24 LSB
     - EN is sharp but resolves 313 ps after the edge for a photon 1 ps ahead, and b is over
       1 LSB
   * - 6: the hold loop's gate widened to 1.2 um on local clocks (clkwb and a delayed copy), so
       that its CLKW load does not grow, with the keeper of attempt 4
     - 3 LSB at 5 ps ahead, where the sweep was stopped
     - 0.94 and 1.02 LSB with a 0.6 and a 0.4 um input gate
     - STROBE still comes 340 ps after EN crosses half the supply for a photon 8 ps ahead
   * - 7: attempt 5's sharp input with attempt 6's hold loop (1.2 um on local clocks), EN's
       driver 2.4 um / 1.2 um, arm starving devices 2 times wider
     - 1 LSB from 80 to 1 ps ahead; 2 LSB at 1 ps past, where STROBE came 327 ps late
     - 1.32 LSB (ss_hot), 0.16 LSB (ff_hot)
     - the two sharpening inverters are unlocked delays, so b spreads over 1.16 LSB between the
       corners, more than the 0 to 1 LSB row can hold

None meets the row, each was tried at one or two corners only, so the gate is unchanged, and the
row stays listed with its figure. Attempt 7 brings the strobe of a photon 5 ps ahead within
106 ps of that of a photon 80 ps ahead (364 against 258 ps after the edge at ss_hot), so a sharp
latch input and a strong hold loop shorten the lateness. The delay of the sharpening stages must
then be locked to the line, or made up elsewhere, to keep b inside its row. On the present gate,
by contrast, STROBE comes 400 to 560 ps after EN crosses half the supply for the photons within
5 ps of the boundary, against 270 ps for a photon 80 ps ahead, so there EN rises slowly through
the strobe NAND's threshold.

1.12 Photons just ahead of the window's last capture boundary read invalid
-------------------------------------------------------------------------

window_ctrl drops WIN and CKEN on the CLK edge that gives the window's last CLKW edge, and the
clock gate delays CLKW by 244 ps (ff_hot) to 491 ps (ss_hot), so WIN falls before the last CLKW
edge reaches the pixel. With WIN's 200 ohm driver and 1 pF of wire that is about 340 ps ahead of
the edge at ss_hot and tens of ps ahead at ff_hot (estimates from the insertion and the RC, not
measured). The arm gate takes WIN as an input while the decision latch is still transparent, so
WIN's fall can undo an arm before the latch holds it. In the clean-clone run at commit 45554f9
the ten photons from 19 to 1 ps ahead of the last capture boundary read invalid at every corner,
so no photon read code 127. How far ahead of the boundary the loss reaches was not measured, and
the mechanism at the fast corners was not traced; tdc_full's photon at code 1021 of the full
window reads valid. Nothing is changed yet. The case is carried by the code_error_boundary and
dnl listings.

2 Fine line
===========

2.1 Line bench ran its transient twice
--------------------------------------

The first line_delay deck had ``run`` in its control block. In batch mode ngspice ran the
transient once for the deck and once more for ``run``, and every ``.meas`` with ``param`` failed
on the second pass. The control block now holds only ``set num_threads=1``.

2.2 Hold latch gave the sense latch a hysteresis
------------------------------------------------

With the NAND hold latch fed straight from the sense amplifier's outputs, the comparator tripped
at +8.8 mV after a 0 and would trip near -8.8 mV after a 1. The hold latch's state loaded the
two outputs unequally. Each output now drives one equal gate first, and the nominal offset fell
to the 0.8 mV resolution of the ramp test.

2.3 StrongARM at VREF read rising and falling nodes 100 ps apart
----------------------------------------------------------------

VREF is half the supply, which is 0.54 V at ss_cold, where the NMOS threshold is about the same.
A StrongARM whose input pair is gated at VREF integrates a few microamperes for 100 ps or more,
and over that window a line node that swings through VREF at 4.8 mV/ps drives the input device
from cut-off to strong inversion. Rising nodes then win early and falling nodes late. A ramp
test (250 ps full swing, 5 kohm source) put the decision point 100 ps apart at tt and 110 ps
apart at ss_cold, which would make odd and even bins differ by most of an LSB. Wider input
devices (1.0 um) cut this to 16 ps at tt but not at ss_cold (130 ps). The latch was changed to a
track-and-latch: transmission gates copy IN and VREF onto the two nodes of a cross-coupled pair,
they open at the STROBE edge and the pair is then enabled from the rails. The same test now gives
12 ps at tt and under 1 ps at ff, but still 38 to 47 ps at ss_hot and ss_cold, where the
switches themselves run near threshold at half the supply.

2.4 Parked foot and head drew static current
--------------------------------------------

To stop the tracking node A from leaking into B through the idle pair, its common foot and head
were first parked at the opposite rails. With A at a rail and VREF on the other gate, one device
of the pair then conducted from the parked node into the line, and the line charge rose from 80
to 370 fC per edge. Each side of the pair now has its own foot and head transistor, and the idle
pair has no path from A to B.

2.5 Hold latch set while STROBE fell
------------------------------------

When STROBE fell, the PMOS half of the track switches reconnected A and B at once, while the
gating NANDs stayed enabled for two more gate delays, so a resolved 0 could be rewritten. STROBE
is now a third input of each gating NAND and closes it as soon as it falls.


2.6 The track-and-latch made the whole circuit too slow to simulate
-------------------------------------------------------------------

The 38-transistor track-and-latch held 73% of a pixel's 830 transistors, so the conversion bench
never finished inside the sign-off run time, and its switches read rising and falling nodes 38 to
47 ps apart at the ss corners (2.3). It was replaced by a gate-input latch of 12 transistors: a
clocked inverter samples the line node and a regenerative pair closes on it at the STROBE edge.
The line node sees only two gates, and the trip point is an inverter's, so it follows the starved
stage over the corners. A line cell now holds 18 transistors and a pixel 355.

2.7 The first gate-input latch read falling nodes 37 to 76 ps late
------------------------------------------------------------------

With equal 2:1 input devices and minimum clock devices, the latch_decision bench put the falling
node's decision 49 ps after the rising node's at tt and 76 ps after it at ss_cold. STROBE turns
the PMOS half of the input off at once, while the NMOS half waits for the inverted strobe, so a
rising node was read for longer. The input PMOS was widened to 0.45 um with a 0.8 um clock
device, the Q inverter was given a low trip point (0.15 um against 0.38 um), and the NMOS of the
strobe inverter was lengthened to 0.30 um. The bench now gives -5.9 ps (tt), 6.2 ps (ss_hot),
-1.8 ps (ss_cold), -3.6 ps (ff_cold) and 4.0 ps (ff_hot), and the latch presents 1.0 to 1.18 fF
to the line node. The candidates tried are listed below (rising minus falling decision, ps).

.. list-table::
   :header-rows: 1
   :widths: 50 10 10 10 10 10

   * - Latch sizes
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - input 0.30 / 0.15 um, minimum clock devices (first cut)
     - -48.8
     - -72.6
     - -75.6
     - -38.9
     - -37.3
   * - input PMOS 0.45 um, clock PMOS 0.8 um, Q inverter 0.15 / 0.45 um, slow STB
     - -3.5
     - 10.8
     - 1.9
     - -1.5
     - 6.1
   * - as above, Q inverter NMOS 0.30 um
     - -8.1
     - 0.6
     - -5.6
     - -5.7
     - 1.9
   * - as above, Q inverter NMOS 0.38 um (drawn)
     - -5.9
     - 6.2
     - -1.8
     - -3.6
     - 4.0
   * - input PMOS 0.30 um, clock PMOS 1.2 um, Q inverter NMOS 0.6 um
     - -1.0
     - 23.1
     - 11.3
     - -3.8
     - 6.0

2.8 Closed replica latches would have sped up the replica
---------------------------------------------------------

Holding the replica's latches closed would save the charge of their inner nodes, but a line
whose latches were all closed ran 1.8% faster than one with open latches (line_delay deck at
tt, fixture bias), because the input devices' Miller charge goes with the open clock devices.
The replica therefore keeps its latches open, as a waiting pixel does, and pays for it in
current.

2.9 The lean cell switched 131 fC an edge
-----------------------------------------

With the stage's own inverter pair at 1.0 um / 0.6 um and the first latch, the line drew
131 fC a photon edge at tt, against 76 fC with no latch at all, which would put the replica
line near 130 uA. The inverter pair was cut to 0.60 um / 0.36 um, where it still passes the
starving current with little drop, and the latch's clock devices to minimum, which gave 98 fC.
The decision fix of 2.7 brought it back to 119 fC.

2.10 A STROBE pulse would reopen the latches
--------------------------------------------

A latch that is open while STROBE is low follows the line again when a one-period STROBE pulse
ends, and the line has by then run to its end. STROBE is now set by EN and CLKW and held by the
strobe gate until CLR, so the latches stay closed until the code is loaded, and STROBE is the
DONE flag as well.

2.11 The line's fastest setting was 0.94 of a period at ss_cold
---------------------------------------------------------------

With its starving gates held 0.1 V inside the rails at ss_cold, the lean stage (pair
0.60 um / 0.36 um, starving 1.26 um / 1.0 um) ran 119 ps a stage, so sixteen stages took 0.94
of a period against at most 0.7. Stages of other sizes were run on the same fixture (starving
gates 0.1 V inside the rails, scratch decks of the line_delay bench).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Pair, starving PMOS and NMOS (um)
     - stage, ss_cold
     - edge charge, ss_cold
     - stage, tt
   * - 0.60/0.36, 1.26/1.0
     - 119 ps
     - 102 fC
     - 73 ps
   * - 0.60/0.36, 5.0/4.0
     - 90 ps
     - 103 fC
     - not run
   * - 0.90/0.54, 5.0/4.0
     - 79 ps
     - 117 fC
     - 50 ps
   * - 1.2/0.72, 5.0/4.0
     - 75 ps
     - 131 fC
     - 48 ps
   * - 0.90/0.54, 4.0/3.2 (drawn)
     - 82 ps
     - 117 fC
     - 52 ps

The starving devices' drains barely swing, so their width costs no edge charge, while the pair's
width does. The drawn stage has 0.9 um / 0.54 um in the pair and 4.0 um / 3.2 um starving
devices, 0.66 of a period at ss_cold. Its starving gates have four times the area, which the
array legs must feed.

2.12 The drawn line's wiring
----------------------------

The first drawing contacted the starving gates in the channel beside the stage-node track, and
extraction gave 2.26 fF on a stage node, 0.48 fF of it to VBN and VBP. The gates are now joined
by poly at their outer end and contacted there, which gives 1.93 fF. The latch's STB track ran
on metal 1 under node A across the cell, so 1.02 fF of A's 2.89 fF was to STB. STB now runs on
metal 3. Stage nodes X0, X5 and X16 agree within 0.002 fF, and REF and FB both carry 0.37 fF
(fine_line extraction by signoff).

The drawn line switches 187 fC an edge at tt against 132 fC for the schematic, since each of the
nineteen cells carries wiring on its stage node (1.9 fF), latch nodes (A 2.6 fF, Q 1.6 fF, IN_N
1.5 fF, IP 1.1 fF), tap and starving drains (line_delay at tt). The replica toggles all of them
every period, so dll_lock draws 272 uA at tt with the drawn line and 217 uA with the schematic,
and the 250 uA row is missed.


2.13 The drawn latch read rising nodes 22 to 32 ps early
--------------------------------------------------------

On the drawn line the latch_decision bench gave -28.3 ps (tt) to -32.4 ps (ss_cold), while the
same latch on the schematic line gave +10.6 ps at tt, so the wider stage was not the cause. The
drawn latch node A carries 2.64 fF of wiring, 0.69 fF of it to STB, and falling STB pulls A
toward the level that a rising line node gives it. Removing that coupling from the extracted
netlist moved tt from -28.2 to -17.4 ps, and the rest came from A's weak pull-down through two
minimum NMOS on the heavier node. The input NMOS was lengthened to 0.17 um, which slows A's
pull-down and raises the input threshold, the Q inverter's PMOS to 0.14 um, and the strobe
inverter's NMOS went back to 0.13 um, which shortens the time in which only the NMOS half of
the input is open. The bench now gives -4.6 ps (tt), 6.7 ps (ss_hot), -4.8 ps (ss_cold),
-10.3 ps (ff_cold) and 3.0 ps (ff_hot), and the latch presents 1.05 to 1.24 fF to the line
node. Every length moved ss_hot much more than ff_cold, so ff_cold keeps only 1.7 ps of margin.
A clock PMOS of 1.6 um also met the row in scratch decks, but it added 1.4 fC a cell, which the
replica toggles every period. The candidates below were run as scratch copies of latch_decision
on the extracted line with only the latch sizes changed (rising minus falling decision, ps).

.. list-table::
   :header-rows: 1
   :widths: 50 10 10 10 10 10

   * - Latch sizes, changes from 2.7
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - as in 2.7, drawn
     - -28.2
     - -31.8
     - -32.0
     - -26.2
     - -22.3
   * - as in 2.7, A-to-STB coupling removed from the extracted netlist
     - -17.4
     - not run
     - not run
     - not run
     - not run
   * - clock PMOS 1.6 um
     - 2.5
     - not run
     - 10.2
     - not run
     - 0.9
   * - clock NMOS L 0.25 um
     - -22.0
     - not run
     - -24.2
     - not run
     - -12.7
   * - strobe NMOS L 0.13 um
     - -20.0
     - not run
     - -25.0
     - not run
     - -10.3
   * - input NMOS L 0.20 um
     - -11.3
     - not run
     - -6.1
     - not run
     - -6.4
   * - Q PMOS L 0.25 um
     - not run
     - not run
     - -14.5
     - not run
     - 7.4
   * - input NMOS L 0.20 um, strobe NMOS L 0.13 um
     - -1.0
     - 18.1
     - 2.5
     - -10.1
     - 6.7
   * - input NMOS L 0.18 um, strobe NMOS L 0.13 um
     - -6.2
     - 8.1
     - -3.5
     - -12.5
     - not run
   * - as above, Q PMOS L 0.15 um
     - not run
     - 15.6
     - not run
     - -6.5
     - not run
   * - input NMOS L 0.17 um, strobe NMOS L 0.13 um, Q PMOS L 0.16 um
     - not run
     - 13.7
     - not run
     - -5.0
     - not run
   * - input NMOS L 0.17 um, strobe NMOS L 0.13 um, Q PMOS L 0.14 um (drawn)
     - -4.6
     - 6.7
     - -4.8
     - -10.3
     - 3.0

2.14 The clocked devices could not grow in the drawn row
--------------------------------------------------------

A clock PMOS of 0.95 um, moved down to fit, failed pSD.e, Gat.d and Cnt.g1 against the VDD tap,
and a clock NMOS of L 0.25 um came within 0.15 um of its neighbours against the 0.21 um of
Act.b. The upper latch rows already sit at minimum spacing, so only lengths that grow away from
a neighbour fit without rerouting. An input NMOS gate wider than its poly tab left a notch under
the contact that failed Gat.b, and the tab now spans the whole gate.

3 Front end, clock gate and logic
=================================

3.1 Co-simulated ports wider than 32 bits
-----------------------------------------

The Icarus shim of d_cosim holds each port in one 32-bit word. A 33-bit input lost its most
significant bit and a 33-bit output hung ngspice. The harness now cuts each vector into ten ports
of at most 32 bits, which the shim joins again in declaration order.

3.2 An input band clocked every flip-flop twice
-----------------------------------------------

An adc_bridge whose in_low lies below in_high passes x between them, and 0 to x to 1 clocked the
flip-flops twice, so the count jumped and the window ended early. Each harness input now keeps its
last known bit, and the benches use a single threshold at half the supply.

3.3 Delayed outputs reversed time in the shim
---------------------------------------------

An output event at a time chosen inside the logic (the Gray count delayed to the pixels) made the
shim report a time reversal whenever ngspice rejected a step. The count is delayed only inside
the harness, and the output vector carries the undelayed count.

3.4 A late EN read the new count
--------------------------------

With no delay between the counter and the capture registers, an EN rising just after a CLKW edge
captured the new count, which is the failure of R1. The harness delays the count to the pixels by
150 ps, the least hold that the strobe gate may rely on.

3.5 A run command and a measure ran the co-simulation twice
-----------------------------------------------------------

A ``run`` in the control block of a batch deck that also holds ``.meas`` lines ran the transient
twice, and the second pass stopped with "This VVP simulation has already run". Decks with d_cosim
now take their figures from ``wrdata`` after one ``run`` and hold no ``.meas``.

3.6 wrdata with many vectors crashed
------------------------------------

``wrdata`` with 64 or more vectors ended ngspice 45 with a segmentation fault in some decks. Each
command now writes at most eight vectors.

3.7 RST_N starting low never reset the logic
--------------------------------------------

An RST_N that starts at 0 gives no falling edge, so the asynchronous reset never fired. The
benches start RST_N high and pulse it low for 1 ns.

3.8 Array clock edges too slow on 5 pF
--------------------------------------

The first clock driver gave 162 ps (tt) and 247 ps (ss_hot) CLKW edges on the 5 pF array load.
The last stage was enlarged to 960 um / 396 um, which gives 96 ps at ss_hot.

3.9 Photon to HIT latency spread
--------------------------------

A 0.6 um sense PMOS gave 62 to 94 ps from photon to HIT over the corners. At 1.2 um the spread is
51 to 79 ps, which leaves room in the 0.30 LSB latency budget.


3.10 The array clock load was six times the bench estimate
----------------------------------------------------------

CLKW was loaded with 5 pF in every bench. clock_load measured 6.4 to 6.8 fF for an idle pixel and
7.4 to 8.45 fF for a pixel holding DONE. Row wires of 32 pixels at a 112 um pitch, fed from a
spine, on Metal3 at 0.183 fF/um add 21.6 pF, so the array presents 30.3 pF. The pixel's load is
now a design constant (8.5 fF, held above clock_load's figure at every corner by the
clock_load_design row), and ``benches/models/design_params.sp``, written from
``cestdc/design.py``, gives every deck the array's load. The whole-circuit benches take the
array's load less the pixels they simulate. The strobe gate's 5.25 um of CLKW gate misses the
4 fF row: its NAND input (2.4 um) is sized for the CLKW-to-STROBE delay and the hold loop's gate
(0.6 um) for the loop's regeneration.

3.11 The clock driver was resized on the array load
---------------------------------------------------

On 30.3 pF the driver sized for 5 pF gave 234 ps (tt) and 360 ps (ss_hot) CLKW edges. A NAND and
three inverters tapering about 11 times a stage gave 142 ps at ss_hot, because its inner edges
were slow. Five inverters growing 3.2 to 3.7 times a stage, the last 5280 um / 2196 um, give 92 ps
at ss_hot and 43 to 62 ps elsewhere, with 325 ps (tt) to 533 ps (ss_hot, falling) of insertion.
The clock costs 4.22 uA a pixel at 1 M windows/s (tt), 2.3 uA of it for the array's load and
1.8 uA for the driver's own charge.
With the narrower strobe gate of note 1.10 the array presents 25.1 pF. The driver is kept, and
single runs of clock_insertion at commit 70e2040 gave 55 (tt), 83 (ss_hot), 77 (ss_cold), 39
(ff_cold) and 44 ps (ff_hot) CLKW edges, 228 (ff_cold) to 491 ps (ss_hot) of rising insertion,
and 3.83 uA a pixel at 1 M windows/s at tt (3.37 to 4.40 uA over the corners).

3.12 The count's hold at the pixels was not stated
--------------------------------------------------

window_ctrl drops CKEN on the CLK edge that makes the window's last CLKW edge, and gray_counter
presets the count to 63 asynchronously as CKEN falls. That CLKW edge reaches the pixels one clock
insertion later (229 to 493 ps, clock_insertion), and a photon late in the last period raises EN
about then. With CKEN reaching the counter with no delay and the count reaching the pixels 150 ps
after it, as the co-simulation harness models the periphery, photons at codes 126 and 127 of the
8-count window read 1022 and 1023 with VALID high at the typical insertion (an Icarus run of the
shipped RTL around a behavioural pixel, not a committed bench). With the clock-to-Q of the kit's
sg13g2_dfrbp_1 on CKEN and on the count, no code read wrong at tt, ss or ff. The full window is
not affected, since its last count is 63. The 150 ps hold stood only in notes 1.5 and 3.4, so a
user simulating the RTL without delays saw the 8-count window fail at its end; README section 5
now states the hold, the preset included, as a rule for the periphery.

4 Benches
=========

4.1 The DLL alone ran at ten clock cycles a minute
--------------------------------------------------

The first whole-circuit bench locked the DLL for 260 cycles with the clock gate attached and
``reltol=1e-4``, and had not finished after 20 CPU minutes. ``rusage`` on a 20-cycle run showed
2520 time points and 12239 iterations, 88% of the time in device evaluation of about 900 PSP
transistors, 38 of them in every sense latch. The lock phase now runs 110 cycles with the default
``reltol``, the clock insertion delay comes from a separate four-cycle run of the clock gate, and
the whole circuit starts ten cycles before its window.

4.2 The whole circuit did not finish within an hour
---------------------------------------------------

The conversion bench at tt (DLL lock for 110 cycles, then 13 pixels for 22 cycles) had not
finished after 60 minutes, and tdc_full (3 pixels through a 64-count window) had run 35 CPU
minutes without finishing. The lock phase alone takes about 12 minutes. Every pixel holds about
830 PSP transistors, 608 of them in its 16 track-and-latch sense latches, and the replica line
switches all through the run, so the step stays near 16 ps and every step evaluates every device.
Both benches were moved outside sign-off until they fit the run time. With the 12-transistor
latch of 2.6 and the lock-point search of 4.4 they run inside ``signoff run`` again, in about
26 CPU minutes each at tt.

4.3 A repeated breakpoint voided two DLL runs
---------------------------------------------

In the first full sign-off run the dll_lock post script refused the ss_hot and ss_cold waveforms
with "time must increase": ngspice writes a breakpoint twice, at the same time. The waveform
check now refuses only a time that goes backwards and keeps the later of two equal samples. Run
again on the same waveforms, the post script gives a replica error of 14.0% (ss_hot) and 22.4%
(ss_cold), and the tt figures are unchanged.

4.4 The lock phase cost a third of each whole-circuit run
---------------------------------------------------------

Locking the DLL from reset for 110 cycles took about 12 CPU minutes before every whole-circuit
run, while dll_lock already judges the lock. Each whole-circuit bench now sweeps a held VCTRL on
the replica line (seven points, then four inside the bracket, 14 ns each), interpolates the
lock point and starts the whole circuit there. The search takes about 2 CPU minutes.

4.5 The whole circuit started with a 70 mV kick on VCTRL
--------------------------------------------------------

Started from the lock point with only VCTRL and the biases set, the loop pulled VCTRL 78 mV low
within 5 ns (tdc_full at tt) and took 30 ns to recover, which covered the whole 8-count window.
The first REF edge met an empty replica line, so the PFD pumped for a whole period. Setting the
PFD's enable latch clear and stretching the first clock period did not help, because the first
FB edge reached the enable latch 0.37 ns after it. The bench now takes a snapshot of every DLL
node at the end of the held run, a whole number of periods after its start, so the replica's
edges in flight and the PFD state are those of lock, and the whole circuit starts from that
snapshot. The pump's dummy node then still started at 0.08 V, because the operating point of
the held run let the buffer rail, and it slewed up over 50 ns. Its initial value is now set to
VCTRL in the held run. VCTRL then stays within 2 mV of the lock point (DLL alone, 40 ns, tt).

4.6 The first lean-cell conversion run read a vector that no longer existed
---------------------------------------------------------------------------

The waveform list still named ``xpix0.strobe``, which the held STROBE had replaced with the
pixel's DONE port, so a 15-minute run ended without codes. The benches read ``done0`` and count
its rising edges as strobes.

4.7 The full-window run ended a rounding error short of its stop time
---------------------------------------------------------------------

With the first clock edge moved to 0.5 ns, the stop time of tdc_full came out as 148.00000000000003
ns in Python, while the deck rounds it to 1.4800e-07 s, so the charge integral asked for a point
past the last sample and the bench stopped with "integration interval lies outside the
waveform". The bench now checks that the run ends within 1 ps of the requested stop and takes
its last point as the stop time.

4.8 A fixture bias hid the line's own lock point
------------------------------------------------

line_delay and line_mismatch biased the line from two diodes and a fixed 41 uA, tuned once at
tt, so every other corner and every change of the stage measured a line that was not at 125 ps
(64 ps a stage once the stage was widened). Both now run one deck that locks its own line to one
period through the bias mirror. A bisection over VCTRL needed 13 transient runs; secant steps on
the line's speed (1/delay), kept inside a bracket, reach 125.0 ps in nine runs of 5 ns, about
50 s a run at tt. The search measures stage 16 in runs where it may not switch yet, so the
bench lists that measure in may_fail. The drawn line's own configuration judges the same deck on
extracted netlists only, so the deck includes the bias mirror's schematic itself there rather
than as a listed cell, which signoff would count as a block not yet laid out.

4.9 The whole-circuit benches ran out of time in CI
---------------------------------------------------

In the clean-clone run at commit e24fc2a, conversion at every corner and tdc_full did not finish
within their 45 minutes. Thirteen other simulations shared the eight cores with them for most of
that run, and the pixel now carries the drawn line's extracted capacitances and a nineteenth
line cell. Run alone at tt, with five other whole-circuit runs on the eight cores, a conversion
run needs more than 30 CPU minutes, against 26 before the line was drawn and a budget of 15, so
the two benches now have 90 minutes before signoff stops them. The conversion run at ss_cold,
where the loop gain is lowest, was still running after 45 minutes on its own core. Their CPU time is still over the
plan's budget.


4.10 Resized extracted devices lost their pre_layout flag
---------------------------------------------------------

A scratch deck that rewrote the extracted latch devices dropped ``pre_layout=0``, so the kit
added its own parasitic estimate on top of the extracted wiring and the line ran 131 ps a stage
instead of 125 ps at the same VCTRL. Scratch copies of extracted netlists keep the flag.

4.11 Two corners in one output folder
-------------------------------------

A dll_lock run at ss_cold emptied the folder of a tt run still in progress, and its waveforms
were lost. Corners that run side by side get their own ``--out`` folder.

4.12 The whole circuit spent over an hour in its operating point at ss_cold
---------------------------------------------------------------------------

conversion at ss_cold stopped at the 3600 s limit of its ngspice run before the transient began.
Two causes added up. The clock gate's enable latch and the thirteen idle pixels made the
operating point fall back to gmin stepping (a DLL with the clock gate needed 157 iterations,
without it 4), and every iteration cost about 0.7 s because ngspice clears the matrix row of
each ``.ic`` node against every node of the circuit (21,012 equations, 300 ``.ic`` nodes of the
DLL state). Thirteen pixels alone took 106 s with gmin stepping and 44 s from a full ``.ic``,
while a partial ``.ic`` of either half of their nodes took over 5 minutes. Starting with
``uic`` was tried and failed: VCTRL started 17 mV off, VBN drifted 12 mV and a HIT pulse fired
at 18 ps. The DLL's locked-state run now carries the clock gate and one idle pixel, and the
whole circuit starts every pixel and the gate from their nodes in that run, so the operating
point converges without gmin stepping in a few iterations.

4.13 ngspice died on a signal at the start of a whole-circuit run
-----------------------------------------------------------------

In the clean-clone run at commit bcfdd87, ngspice died on signal 11 eighteen seconds into
conversion at ff_hot, before its transient began, and the same deck ran through on its own
afterwards (1 LSB). An earlier run at ff_cold had died the same way once. The bench's ngspice
call now starts a run killed by a signal once more and writes that into the run's log, and a
second kill fails the bench. In the clean-clone run at commit b56d83a both runs at ff_hot died
the same way, each 15 s in, with a general protection fault at one code address of ngspice,
while single runs of the bench at ff_hot, with an empty HOME too, ran through. The kernel log
shows the same fault twice more during the CI run of commit 24be070. The CI's own deck, rerun in
its clone with the CI's environment, with environment strings of 16 different lengths, with
stdin closed and with a busy loop on the same core, ran past the point of the fault every time,
and its resident size stays near 0.5 GB. The fault lies in a list search of ngspice (a string
compare that walks a linked list), which suggests memory that ngspice overwrote or freed
earlier. The cause was found later: an overflow in ngspice's parser on the thirteen-pixel
co-simulation line (note 4.18).

4.14 The first bin at ff_cold and ff_hot
----------------------------------------

In the clean-clone run at commit 69ed56f, conversion at ff_hot read code -1 (invalid) for the
start 0.5 LSB after t_lat, which must give code 0, and the starts at fine phases of 0.1 and 0.3
LSB read one code low at ff_cold and ff_hot. The whole circuit's codes at the ff corners
therefore sit 0.1 to 0.5 LSB lower than the line zero of boundary_offset (0.07 to 0.12 LSB after
t_lat) predicts. The same run gave 1 LSB at the other four corners, and the ngspice fault of
note 4.13 did not recur. The differences between the two benches are the DLL's own lock (0.49%
replica error at ff_hot) against boundary_offset's line locked on its own, the 1 mV grid offset,
and three photons converting in one period. The cause was found later: each converting pixel
line runs 2 to 3% fast on its own held kick (note 4.16).

In the window's first period one code low is code -1, so ff_cold loses the first bin as well.
Single runs of the whole circuit of commit 8878c0f at ff_cold, outside the committed benches (the
DLL from its own locked state with the array's bias load, the clock gate on the array's CLKW load,
the extracted line and the SPAD bench model), read code -1 with VALID low for a photon 0.17 LSB
after the code zero (edge 0 plus t_lat). With the pixels 1 mV off each rail, as the whole-circuit
benches run them, the starts 0.17 and 0.50 LSB after the code zero both read code -1 with VALID
low, and the other starts read 0 or 1 LSB low. Of conversion's twelve starts only the first lies
that early in the first period, 0.5 LSB after t_lat, and it read code 0 at ff_cold in the CI run at
9238a23. Those single runs put the kit flip-flops' clock-to-Q on the logic's outputs, which
conversion's harness leaves out. The row was listed at both ff corners until the 1 pF pixel
capacitor of note 4.16, with which single runs of conversion read 1 LSB at tt, ss_hot, ss_cold
and ff_cold and 0 LSB at ff_hot, every start valid (commit a856cbb, repeated by the CI run at
165c3c7).

ff_cold now keeps its first bin. At ff_hot a photon just after the code zero still reads code -1
with VALID low and is lost, which the conversion bench does not reach, because its first start
lies 0.5 LSB after t_lat. Single runs of the whole circuit of commit 477f374, set up as above with
the kit flip-flops' clock-to-Q on the logic's outputs and the pixels on the replica legs' rails,
read code -1 with VALID low at ff_hot for photons 0.05 to 0.30 LSB after the code zero and code 0
at 0.40 LSB, and one code low for photons at fine phase 0.14 in later periods (28.14 to 126.14
LSB). With the pixels 1 mV off each rail the loss reached up to 0.20 LSB. The pixel lines there
ran about 0.6% fast against the CLKW period, the DLL's replica 0.44% fast at the end of its lock
run. At ff_cold the same runs read every start at its ideal code, the start 0.17 LSB after the
code zero included. The code error row stays met, since code -1 lies one LSB from code 0; the
window's first code is then narrower than one LSB at ff_hot, which the dnl row carries in
``signoff/pending`` beside the last code's width (note 1.9).

4.15 The pixel current left out the clearing
--------------------------------------------

tdc_full stops its run 1.5 ns after LOAD, before CLR clears DONE and reopens the latches, so its
650 fC a conversion (0.65 uA at 1 M conversions/s, CI run at 9238a23) leaves out the charge of the
clearing that every conversion ends with. A run at tt with one photon in a 64-count window, carried
through CLR and not a committed bench, gave 674 fC up to the point where tdc_full stops and 830 fC
with the clearing, so 0.83 uA at 1 M conversions/s, still under the 2 uA row. The README gives the
figure as the charge up to LOAD, without the clearing.

4.16 A converting pixel runs on its own held kick
-------------------------------------------------

Scratch runs of the whole circuit, outside the committed benches, put three pixels beside the DLL
(photons 0.5, 16.3 and 40.0 LSB after t_lat, one in each of the first three periods, the pixels 1
mV off each rail as in conversion), timed each pixel line from X0 to X16 and read its bias nodes.
The circuit is that of commit 74980aa.

.. list-table::
   :header-rows: 1

   * - Corner
     - pixel line, X0 to X16, against the period
     - VBN_LINE during the conversion, from before it
     - VBP_LINE, the same
     - first photon's code
   * - tt
     - -1.29, -1.32, -1.42%
     - +2.4 mV
     - -2.3 mV
     - 0
   * - ff_hot
     - -2.40, -2.44, -2.58%
     - +4.4 mV
     - -3.3 mV
     - -1 (invalid)

The 1 mV rail offsets alone slow a pixel line by about 0.85% (note 6.10), so without them the lines
would run about 2% (tt) and 3% (ff_hot) fast. The replica's legs ripple by 7.4 mV (tt) and 9.6 mV
(ff_hot) peak to peak around their mean, because each launch kicks them and the leg diodes return
the charge within about 3 ns. With one of its edges always in flight the running replica therefore
runs on its legs' mean, and that mean is what the servos copy to the array (their 330 kohm inputs
filter the ripple). A converting pixel starts from the array's value and adds the kick that its feed
holds for the whole conversion (note 6.11), which the running replica does not carry. The 18 fF
capacitor of note 6.11 was sized against a replica line launched once from idle, whose kick builds
as the pixel's does, which is what pixel_replica compared (note 6.13). At ff_hot a line 2.4% fast
passes all sixteen stages before the next CLKW edge for a photon 0.5 LSB after t_lat, and the first
bin reads code -1: this is the loss of the first bin of note 4.14. Three attempts, in scratch copies:

.. list-table::
   :header-rows: 1

   * - Attempt
     - outcome
   * - 1: 1 pF of MIM (26 x 26 um) across the pixel's bias nodes in place of 18 fF
     - The held kick falls to +0.3 and -0.1 mV (tt) and +1.1 and +0.4 mV (ff_hot), the lines run
       +0.38 to +0.48% (tt) and +0.96 to +0.98% (ff_hot) against the period with the 1 mV rail
       offsets, and the first photon reads code 0 at ff_hot. But the servos then see about 1 nF
       behind the feeds: array_bias_loop with that load gave 33.5 deg for the P servo at ff_hot,
       crossovers of 10 to 14 kHz, and an array current still 3.9% (tt), 7.7% (ff_hot) and 8.1%
       (ss_cold) off 100 us after power-up. Not kept.
   * - 2: the servos slowed for the 1 nF load (array_bias_loop with 400 us start-up runs)
     - a) tails of 0.3 uA with the first stage's loads and cascodes narrowed to keep their
       current density: 58 to 80 deg, but the loop gain falls to 37 to 59 dB and the array
       current stays 0.20 to 1.07% off at 400 us. b) steering degeneration twice and Miller
       capacitors of twice the area: 48 (ff_hot) to 87 deg and 52 to 61 dB, ready 312 us (tt) and
       286 us (ff_cold) after power-up, still 0.22 to 0.46% off at 400 us at ss_hot, ss_cold and
       ff_hot. c) degeneration four and eight times: the steering pair runs out of headroom and
       the loop gain is below 0 dB at ss_cold. None kept.
   * - 3: the 1 pF as a reservoir switched onto the bias nodes while HIT is high (NMOS on HIT,
       PMOS on the SPAD node, 1 um each), so the servos do not see it
     - From an ideal start the lines run -0.33 to -0.43% (tt) and -0.01 to +0.06% (ff_hot) and
       the first photon reads code 0, but only because the switches' charge lifts both nodes
       together, by +4.3 and +1.6 mV (tt) and +4.9 and +3.0 mV (ff_hot), and the two shifts
       cancel in speed. Between conversions the reservoir is isolated: it keeps whatever each
       conversion leaves on it (switch charge, a kick not returned before HIT falls), only the
       conversions themselves restore it, and it starts from an undefined voltage at power-up
       (the first run, without an initial condition for it, gave -13% and -52%). Not kept.

Kept: the 1 pF of attempt 1 with servo Miller capacitors of four times the area (300 and 350 um
square, about 130 and 180 pF), which lowers the crossovers to 2.8 to 7.8 kHz, under the array node
pole that the 1 nF brings down, at the same tail currents, so the DLL current does not change.
Single runs (signoff sim) of the circuit of commit a856cbb gave the figures below, and the
clean-clone CI run at commit 165c3c7 repeated each of them:

.. list-table::
   :header-rows: 1

   * - Corner
     - servo margin
     - ready after power-up, after reset
     - burst_coupling
     - pixel_running_replica
   * - tt
     - 70.3 deg
     - 285 us, 312 us
     - 0.085%
     - 0.35%
   * - ss_hot
     - 68.1 deg
     - 427 us, 383 us
     - 0.053%
     - 0.34%
   * - ss_cold
     - 88.5 deg
     - 347 us, 314 us
     - 0.050%
     - 0.44%
   * - ff_cold
     - 72.5 deg
     - 254 us, 239 us
     - 0.160%
     - 0.33%
   * - ff_hot
     - 51.3 deg
     - 405 us, 415 us
     - 0.164%
     - 0.22%

conversion read 1 LSB at ff_cold (the start 10 ps before edge 4 reads 64) and 0 LSB at ff_hot,
every start valid, where ff_hot had read code -1 (a photon just after the code zero still loses
its start at ff_hot, note 4.14). The servos now need 250 to 430 us after power-up
instead of 46 to 69 us, and array_bias_loop runs its start-ups for 600 us. The capacitor takes 676
um2 of MIM in each pixel, over its other circuits, and the two Miller capacitors 0.21 mm2 in the
periphery. The same capacitor holds a burst of conversions off the array, so burst_coupling, listed
after note 6.11, is met at every corner.

4.17 tdc_full stopped on a wall-clock limit of the runner
---------------------------------------------------------

In the clean-clone run at commit 1aa037e (eight cores, empty HOME), tdc_full at tt ended with
"conversion.sp: no result after 3600 s", so code_error_full and pixel_analog_current had no value.
The project's ngspice runner (``cestdc/spice.py``) stopped every run after 3600 s of wall-clock
time. The 148 ns transient had started 50 minutes into the run, while the five conversion runs and
other benches shared the cores; its log, written in blocks, last reached 85 ns after 33 minutes,
so where it stood at the hour is not known. The same deck's transient took 52.5 minutes in the
single run at 70e2040 on a machine shared with other runs. A limit in seconds decides by the
machine's load, not by the circuit, so the runner now sets none: each transient ends at its own
stop time, and the bench's ``minutes = 90`` in ``signoff/cestdc.toml``, which the sign-off
applies, still bounds a run that would hang.

4.18 The conversion deck overflowed a table of ngspice's parser
----------------------------------------------------------------

The clean-clone CI run at 8259c32 on another machine ended in SIGNOFF FAIL on the spec check
after 5220 s; the part of its log on record does not name the failed item. Scratch runs found a
cause that fits it and note 4.13. The start of conversion's whole-circuit deck at ff_hot (13
pixels) was copied under project roots whose names were 1 to 120 characters long, each run
stopped 25 to 60 s in. The roots of 38, 85, 112 and 116 characters died on signal 11 (the root of
38 characters in six tries of six), and the other 116 ran past the co-simulator's start.
Twenty-six starts of the sf deck and twenty of the ff_hot deck under fixed roots, on a loaded
machine, never died. So the kill follows the lengths of the paths in the deck, not the load, and
running a killed deck again repeats it.

The core dump of the 38-character root died in the keyword tree of ngspice's command completion
(``clookup``, called by ``cp_addkword`` when the transient's plot is made), on a tree root that
pointed at the string "d_code11_0", the name of a co-simulated node. A hardware watchpoint
on the keyword table's first entry showed it written by XSPICE's code-model parser, which keeps every token
that it reads from one A-device line in a static table of 512 entries, ``alltokens`` in
``src/xspice/mif/mif_inp2.c``, with no bound on its index. The parser reads the line twice, so a
line of n connections fills 2 n + 17 entries; the count read from ngspice after the thirteen-pixel
line was 801 for its 392 nodes. Entries past 512 land on the variables after the table: entry 772
is the flag ``cp_nocc`` that keeps the completion tree from being built, and entries 776 on are
the roots of that tree, which then point at token strings. Where the token pointer written over
the flag ends in a zero byte, the flag stays clear, and the next keyword, the transient's plot
name, walks a token string as a tree node. In a debugger the flag read 0 at the root of 38
characters and 16 in the fixed-root sf run. The pointer's last byte follows the sizes of earlier
allocations, the include paths among them, which is why one clone path died where another ran
through, about one root in thirty. A valgrind run at the dying root reported no invalid access up
to the transient's operating point, because the overflow writes static memory that memcheck does
not guard.

Fix: the co-simulation line of one whole-circuit run stays within the table. It holds 15 + 29 p
nodes for p pixels, so at most eight pixels fit. conversion now runs its thirteen pixels in two
whole-circuit runs of six and seven from the same lock point, with each period's burst of starts
in one run; each code is judged against edge 0 of its own run, and the VCTRL drift and bias
excursions are the larger of the two. The whole-circuit code refuses a run whose line would pass
512 entries. tdc_full (three pixels, 221 entries) is unchanged. The runner no longer starts a
killed run again (note 4.13), since a kill of this kind repeats. The cost is a second DLL and
clock gate in conversion's transient. It was expected to cost about a tenth more CPU time, but
two smaller runs proved quicker than one large one: in the clean-clone run at afddd58 conversion
took 20.1 min at tt, against 40.2 min for the single run in the clean-clone run at 165c3c7, and
read 1 LSB at tt, ss_hot, ss_cold and ff_cold and 0 LSB at ff_hot, with no invalid code, as the
single runs had. The same deck split in two ran past the start under all 120 root lengths of the
sweep above (six-pixel run at ff_hot).

4.19 CI ran past its 120 minutes with boundary_codes in sign-off
----------------------------------------------------------------

The clean-clone run at 45554f9 took 162 minutes on 8 cores, against 46 minutes at afddd58, and
the CI run of the same commit was stopped at 120 minutes inside the whole circuit's spec check.
boundary_codes alone took 88.7 to 100.7 minutes a corner there, and 56.5 minutes in a single run
at ss_hot: the lock point, six search runs of three pixels, and three whole-circuit runs of eight
pixels over 36 ns, about 15 minutes each. Signoff started it after conversion, so it also set
the run's end. A scratch run of the first 8 ns of its tt deck (the run at 45554f9) solved 14792
equations at 533 time points and spent 127 of its 152 s loading the devices, so a run's cost
follows the pixels times the simulated time; eight copies side by side each took 1.43 times as
long. The 24 photons need 24 pixels through the window and its read-out. By that proportion,
cutting the lead-in from 14.5 ns to 4.5 ns would leave the three runs at about 30 minutes of one
core a corner and the bench at about 45, some 220 minutes over the five corners, two thirds of
the 326 minutes of wall time of all runs at afddd58 (an estimate; it was not run).

Fix: boundary_codes runs outside sign-off, by ``make boundary_codes`` (configuration
``sweeps/boundary_codes.toml``, which includes the sign-off configuration and adds the bench),
and its figures are kept in ``doc/boundary_codes.csv``. The row code_error_boundary stays in
``signoff/cestdc.toml``, where it reads as not run, and its pending row gives the make target's
figures. The runner that ``make crossed`` used became ``cestdc/sweep.py``, shared by both
targets. ``make boundary_codes`` at 61d3edf read the codes and capture boundaries of the run at
45554f9 at every corner, and the clean-clone run at aee00a9 took 79 minutes.

5 Delay-locked loop
===================

5.1 The lean line locked below the buffer's range
-------------------------------------------------

The lighter line cell ran 1.60 ns for sixteen stages at VCTRL = 0.48 V (tt) with the first bias
mirror (four leg copies, 100 kohm degeneration, a floor of half a unit), so lock needed a VCTRL
under the replica buffer's floor of about 0.4 V. At the fast end the same mirror gave only
1.24 ns, because the legs' gates stayed 0.35 V from the rails. Three changes were tried on the
replica line with VCTRL held (lock-point sweep at each corner, with the first latch sizes of
2.7). The last row is the drawn mirror with the final latch.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Mirror
     - VCTRL at lock, tt
     - fastest, tt
     - fastest, ss_hot
   * - two leg copies, 4 um / 0.5 um V-to-I, 100 kohm
     - 0.67 V
     - 1.58 ns
     - not run
   * - three copies, floor a sixth of a unit, 25 kohm
     - 0.33 V
     - 1.13 ns
     - 1.78 ns
   * - three copies, no degeneration
     - below 0.36 V
     - 1.09 ns
     - 1.72 ns
   * - three copies, 0.8 um / 2.5 um V-to-I, 35 kohm (drawn)
     - 0.56 V
     - 1.30 ns
     - 1.99 ns

The drawn mirror locks at 0.57 V (tt), 0.46 V (ff_cold) and 0.42 V (ff_hot) in dll_lock, and its
current rises faster than VCTRL. Its fastest setting is 1.99 ns at ss_hot and 2.07 ns at
ss_cold, so the DLL cannot lock at either. With no degeneration the starving gates reach within
0.04 V of their rails and ss_cold gives 1.71 ns, but the lock point at tt then falls under the
buffer's floor. A V-to-I with no ceiling and a lock point inside the buffer's range at every
corner is still open.

5.2 The leg diodes had unequal ratios
-------------------------------------

The NMOS diodes were a fifth and the PMOS diodes 1/4.2 of the line's starving devices, so the
line pulled up with less current than it pulled down. Both are now a quarter (0.25 um and
0.315 um).

5.3 At ff_hot VCTRL locked at 0.29 V
------------------------------------

Scratch runs of the DLL before the mirror change locked at ff_hot with VCTRL at 0.29 V, below
the range of the pump and its buffer, and the replica error stayed at -1.58%. With the mirror of
5.1 ff_hot locks at 0.42 V, in 59 cycles, with 0.75% error.

5.4 The V-to-I could not span the corners
-----------------------------------------

The line's range must reach from 0.7 of a period at ss_cold, with VCTRL on VDD, to 1.4 periods
at the ff corners with VCTRL on VSS, while every lock point stays 0.3 V inside the rails. The
threshold of the V-to-I device moves by about 0.25 V between ss_cold and ff_hot, so a plain
thin-oxide device either starved ss_cold or ran the ff corners too fast at 0.3 V. The candidates
were run in the line_range bench on the drawn line, with leg diodes an eighth of the starving
devices.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - V-to-I
     - min, ss_cold
     - max, ff_cold
     - lock, ss_cold
     - lock, ff_hot
   * - thin 4/1 um, 23 kohm, quarter diodes
     - 0.81
     - 0.86
     - not run
     - not run
   * - thin 1/1.5 um, 2.9 kohm
     - 0.67
     - 0.73
     - not run
     - below 0.3 V
   * - thick 4/0.5 um, 10 kohm
     - 0.68
     - 1.46
     - 0.77 V
     - 0.47 V
   * - thick 12/0.5 um, 5.8 kohm (drawn)
     - 0.66
     - 3.03
     - 0.72 V
     - 0.45 V

The thick-oxide device runs in weak inversion at every lock point, so its gain varies less than
2.5 to 1 over the corners (line_range: Kd 12 to 28 ns/V). The loop capacitor went from 0.2 to
0.6 pF to keep Icp*Kd/C between 0.2 and 0.47.

5.5 Weak-inversion mirrors made the PMOS leg twice the NMOS leg
---------------------------------------------------------------

With 8 um / 0.5 um mirror devices the lock point at ff_hot left the NMOS reference diode at
0.14 V, in weak inversion, where drain-induced barrier lowering made each copy with a larger
drain voltage carry more. The PMOS leg, two mirrors deep, carried 4.0 uA against 2.4 uA in the
NMOS leg (operating point at VCTRL = 0.42 V), and the falling stage delay was 15.7% longer than
the rising one. Mirrors of 4 um / 2 um (PMOS) and 1 um / 2 um (NMOS) stay in strong inversion
at every lock point, and with the NMOS diode at 0.30 um against the 0.40 um of an exact eighth,
rise against fall was -1.8% (tt) to -4.2% (ff_hot).

5.7 Long mirrors made the loop ring
-----------------------------------

With those long mirrors the gate capacitance on pg and ng put two poles near 20 to 50 MHz,
inside the loop's bandwidth, and dll_lock at tt rang at about 15 MHz with a 5% replica error
and no lock in 256 cycles. The same run with 1 um / 1 um mirrors rang at 2.7%. The mirrors are
now 0.5 um / 0.5 um (PMOS) and 0.3 um / 0.5 um (NMOS), whose poles scale as 1/L squared, and the
loop capacitor is 1.0 pF, for a loop gain of 0.12 (ss_hot) to 0.28 (ff_cold) a cycle. The NMOS
diode went to 0.28 um to keep ff_hot within 5%. A scratch dll_lock with the array legs drawn as
plain copies then locked in 75 cycles with 0.20% error at tt, 71 cycles with 0.06% at ss_cold and
86 cycles with 0.05% at ff_cold. Rise against fall is -2.0% (tt) to -4.6% (ff_hot) (line_delay).


5.6 A VCTRL detector could not trip above the lock range
--------------------------------------------------------

The narrow mirrors stop about 0.25 V short of the rails with VCTRL on VDD. A clamp that pulls the
replica biases to their rails was tried, driven by an inverter on VCTRL with a strong PMOS and a
weak NMOS. At ss_cold that inverter tripped near 0.57 V, below the lock point, because its
threshold cannot rise above VDD less the PMOS threshold, and the lock search found the clamp's
edge. The clamp was removed. The line's minimum delay at ss_cold is 0.66 of a period without it.

5.8 The replica line drew 184 uA of the DLL's 266 uA
----------------------------------------------------

dll_lock drew 265.4 uA at tt against the 250 uA row. A scratch copy of the bench with each block
on its own supply (loop closed from 0.57 V, currents averaged from 102 to 126 ns) put 183.7 uA in
the replica line, 37.0 uA in the PFD, 10.3 uA in the pump, 4.6 uA in the buffer, 5.6 uA in the
clock driver, 5.1 uA in IREF and 19.5 uA in the bias mirror. The line switched both of its edges
in every period. It is now driven by a divide-by-two (``cells/clock_divider.sp``) whose output
is high for one period, and each edge of the line has its own PFD and pump. XPFD takes the
rising REF edge against the falling FB edge, and XPFDN the falling REF edge against the rising
FB edge, each through one inverter on the other tap. The REF tap's duty error (-28 to +28 ps
over the corners) and that inverter's delay (29 to 64 ps) enter the two comparisons with
opposite signs and cancel over a pair of periods, and the loop still makes one comparison a
clock cycle. The scratch breakdown then gave 92.6 uA in the line and 195.3 uA in all. What is
left of the duty error is that the two pumps alternate pulses about 90 ps wide at the ss
corners, which moved the replica error at ss_hot from 0.17% to 0.34%.

5.9 Two pumps on one buffer raised its offset
---------------------------------------------

With both pumps on one replica buffer the replica error rose to 0.88% at ff_hot and 0.34% at
ff_cold. The buffer sinks the pumps' up-down mismatch current (0.56 uA a pump at ff_hot), and
its output then stood 40 mV from VCTRL against 29 mV with one pump, an offset that the pumps'
source nodes carry onto VCTRL at every pulse. Each pump now has its own buffer, for 4.3 uA more,
and the error is 0.71% at ff_hot and 0.27% at ff_cold.

5.10 A short reset from power-up locked to a multiple of the period
-------------------------------------------------------------------

At power-up VCTRL sits near 0 V. At ss_cold a reset of 4 ns (two clock periods) from VCTRL at
0 V brought VCTRL only to 0.41 V. After its release the loop settled at VCTRL 0.51 V (lock point
0.72 V) with the replica near four periods, and held there to the end of a 560 ns run, so every
pixel's LSB would be about four times too long. With 20 ns of reset after the supply ramp the
loop locked in 64 to 95 cycles. These runs from a supply ramp are not committed benches: dll_lock
starts every run from an operating point with RST high, which already puts VCTRL on VDD, so it
does not meet the case. The port table now asks that RST be held until VCTRL has reached VDD.

5.11 dll_lock's operating point failed at ss, -20 C, 1.32 V
------------------------------------------------------------

The crossed run of dll_lock at ss, -20 C and 1.32 V with worst-case passives (``make crossed``,
commit 2f2b061) stopped before its transient: dynamic gmin, true gmin and source stepping all
failed, then "Transient op failed, timestep too small". The same crossing had locked in 91 cycles
at commits 821b22d to 2954261, before the bench took ``reltol=1e-4``. An operating point alone
of the same deck reproduced the failure in about a
minute; with the DC iteration limits ``itl1`` and ``itl2`` raised from 100 and 50 to 1000,
dynamic gmin stepping converged. The bench now sets them. Single runs at tt and ss_cold with
the new limits locked in 87 and 71 cycles with 0.215% and 0.120% replica error, as in the
clean-clone run at 1aa037e, and drew 241.49 uA at tt, as there (218.18 uA at ss_cold).
At the crossing itself the loop then locked in 91 cycles with 0.30% replica error and 244.1 uA.

6 Array bias
============

The array legs are servos (``cells/array_bias.sp``). Each drives its array node from a leg of its
own and steers that leg's current with a low-offset amplifier that compares the node with the
replica's VBN_R or VBP_R, so every pixel's starving gate sits at the replica's gate voltage and
the servo also supplies the array's gate leakage. The notes below were met on the way.

6.1 A zero on the node pole made stability depend on the array load
-------------------------------------------------------------------

The first servo placed its Miller zero (600 kohm with 8.4 pF) on the array node pole. It kept 38
to 66 deg with the array's own gates, but above the zero its gain fell only with the node
capacitance, so 30% less capacitance left 17 deg at ff_cold and the 50 pF of the DLL bench gave a
negative margin. The zero resistor was cut to about twice 1/gm of the second stage (48 um of
rhigh), which only moves the right-half-plane zero out, and the Miller capacitors were raised to
25 and 33 pF. The servos now cross over at 19 to 56 kHz, below the node pole near 65 kHz, with
50.7 to 101 deg (array_bias_loop, five corners), and a lighter load adds margin.

6.2 The servos ran out of range at ss_cold under mismatch
---------------------------------------------------------

Thirty seeds at ss_cold put nine samples outside 0.6%, the worst 22% low on VBN and 2.7% low on
VBP, while tt passed. The node diode's larger drain voltage alone put the N steering at x = 0.65,
and samples that needed more than about 0.85 drove the second stage to its rail. Both leg mirrors
now give 2.5 times the steered current, and the same seeds gave 0.330% sigma with no sample out
of range.

6.3 A wide single-finger PMOS mirror read 0.87 instead of 2
-----------------------------------------------------------

With the leg mirror drawn as one 12 um and one 24 um finger, the operating point showed 6.5 uA in
the diode and 5.7 uA in the output, and the array current was 8% low at tt and 43% low at
ss_cold. Drawn in 6 um fingers the ratio read 2.05.

6.4 The second stage oscillated without its 1.9 pF
--------------------------------------------------

With the capacitor on the second stage's output removed, the main loop still read 67 to 80 deg,
but every transient swung 1 V there near 1 MHz. The capacitor stays. The inner loops are judged
by 0.2 nA current steps into their nodes, because breaking them at the follower outputs, which
drive several pF of gate, gave a loop gain that rose again above 1 MHz.

6.5 The servos wind up while reset holds VCTRL on VDD
-----------------------------------------------------

At the fastest setting the legs cannot follow the replica (VBN 0.65 V against 0.90 V on VBN_R at
tt), so after release the biases need 36 to 54 us, about as long as from power-up, because the
crossover sets both. This is left as it is and stated as the array's ready time.

6.6 dll_lock stopped at ff_cold as the wound-up servo recovered
---------------------------------------------------------------

With the servos' clamps left out, dll_lock at ff_cold (reset released at 10.5 ns) stopped at
204 ns with a timestep too small on the supply branch, while the P servo's stage output sat on
VDD and its second stage on ground. The releases at 11, 11.5 and 12 ns locked. Diode pairs that
hold each servo's two stage outputs within a threshold of each other and its second stage within
a threshold of the steering reference were put back. A scratch copy of that run then locked in
91 cycles with 0.12% error, and array_bias_mismatch gave -0.035% with 0.322% sigma over 30 seeds
at ss_cold (0.330% without them) and 0.063% at ff_hot, with 51.4 deg of servo margin at ff_hot
(array_bias_loop).

6.7 dll_lock stopped at ss_hot once the clamps were back
--------------------------------------------------------

With the clamps of 6.6 in place, the clean-clone run at commit bcfdd87 stopped dll_lock at ss_hot
at 165 ns with a timestep too small on the supply branch, on a clock edge while the servos
recovered from the reset's wind-up. Without the clamps the same deck ran through at ss_hot but
stopped at ff_cold. A larger iteration limit (itl4 = 100), a 1 Tohm shunt on every node and the
trapezoidal method all stopped at the same place. With ``reltol=1e-4`` in the dll_lock deck the
run went through at every corner (ss_hot: 89 cycles, 0.41% error).

6.8 Simultaneous conversions moved the array biases by several millivolts
-------------------------------------------------------------------------

Every starving transition couples charge into the starving gate through the gate-drain overlap
as the starved inner node moves. One line puts a peak of 0.4 to 1.2 fC onto VBN and 0.3 to 1.0
fC onto VBP during a conversion, and nearly all of it returns within the transition. With every
pixel converting at the same instant, the array node is no stiffer per line than one line's own
starving gates (about 111 fF), so VBN and VBP move by 2.7 to 8.5 mV for a few hundred
picoseconds. The starving current then moves by 2.85% (ss_cold) to 10.50% (ff_cold) against the
0.2% row (burst_coupling, five corners), and a line in the burst runs 0.9 to 4.7% faster than a
lone one. The servos cross over near 50 kHz and cannot respond. The disturbance falls as 1/C:

.. list-table::
   :header-rows: 1

   * - Attempt at tt
     - burst_current_pct
     - burst line against a lone line
   * - as designed
     - 6.57%
     - -2.51%
   * - 1: MIM 150 x 150 um on VBN and on VBP (about 34 pF each)
     - 5.26%
     - -2.04%
   * - 2: thin-oxide MOS capacitor 1000/10 um on each node (about 100 pF)
     - 3.58%
     - -1.38%

The row would need about 3.7 nF on each node at tt, far beyond the periphery's area, and the MOS
capacitor roughly doubles the gate leakage the servos supply. Neither was kept. The third
attempt keeps the charge off the array node at the pixel (note 6.11), which brings the row to
0.26% (tt), 0.12% (ss_hot), 0.10% (ss_cold), 0.54% (ff_cold) and 0.60% (ff_hot) with the 21.6 pF
row wires. What remains is the part of each line's charge that returns only as the line resets,
which reaches the array's fast capacitance (wire and servo input) through the feeds. 100 pF more
on the array gave 0.21% at ff_hot in a scratch run, but the servos had no margin left for it.
The 1 pF pixel capacitor of note 4.16 then brought the row to 0.05 to 0.16% at every corner. The
burst bench's line carries no strobe gate, so the arm gate's own kick is not in these figures.

6.9 The replica ran faster than a lone pixel line
-------------------------------------------------

The same overlap charge lifts VBN_R and lowers VBP_R during every transition of the replica,
whose legs carry one line's gates, so the replica is sped up by its own edges. A pixel line on
the heavily loaded array node gets no such help. At the replica's held lock point a lone pixel
line runs 1.81% slower than the replica at tt, 0.61% at ss_hot, 0.58% at ss_cold and 3.40 to 3.46%
at the ff corners (rail_sensitivity), against the 0.5% of the pixel-against-replica term. A
scratch copy with 100 pF on both replica legs brought the difference to 0.003%, which confirms
the cause, but that capacitance puts a pole of several microseconds inside the DLL loop. The
pixel's own bias feed of note 6.11 brings the difference to -0.18% (ff_cold) to 0.01%.

6.10 The allowed rail difference is a fraction of a millivolt
-------------------------------------------------------------

rail_sensitivity steps the pixel's ground up and its supply down by 2 mV against the legs' rails
at the replica's lock point. Both slow the line, so the two add:

.. list-table::
   :header-rows: 1

   * - Corner
     - Ground raised
     - Supply lowered
     - Both rails
   * - tt
     - 0.40 %/mV
     - 0.46 %/mV
     - 0.85 %/mV
   * - ss_hot
     - 0.25 %/mV
     - 0.41 %/mV
     - 0.65 %/mV
   * - ss_cold
     - 0.27 %/mV
     - 0.50 %/mV
     - 0.76 %/mV
   * - ff_cold
     - 0.54 %/mV
     - 0.48 %/mV
     - 1.01 %/mV
   * - ff_hot
     - 0.44 %/mV
     - 0.42 %/mV
     - 0.85 %/mV

The array legs hold 0.2% of the 0.5% pixel-against-replica term and use 0.06% of it
(array_bias_mismatch, ff corners), which leaves 0.14%. At 1.01 %/mV the pixels' starving sources
must therefore stay within 0.14 mV of the legs' rails when both rails are off together, or within
0.26 mV (ground alone) and 0.28 mV (supply alone). The whole-circuit benches run every pixel 1 mV
off each rail, seven times that, and still give 1 LSB, which the code error row tolerates but the
linearity budget does not. The starving sources therefore need rails of their own that carry only
the lines' current and are referred to the legs' rails at the periphery.

6.11 Each pixel takes its biases through its own feed
-----------------------------------------------------

While a line converts, one transition is always in flight, so its bias nodes hold a plateau of
about +3 mV (VBN) and -3.5 mV (VBP) at tt for the whole conversion. The replica's leg diodes let
that kick decay within about 3 ns, while a pixel on the array node got no kick at all (note 6.9),
and a burst put every pixel's kick onto the array node (note 6.8). Each pixel now takes VBN and
VBP through 1.1 Mohm feeds (rhigh, 0.5 um by 370 um) with 18 fF of MIM across its two bias nodes,
so a line's kick stays on its own nodes for about 160 ns and reaches the array only low-pass
filtered. The capacitor scaled the held kick down to that of a replica line launched once from
idle, whose kick decays. The DLL's replica runs continuously and carries none, and note 4.16
replaces the 18 fF with 1 pF. The kicks on VBN and VBP have opposite signs, so one capacitor
across the nodes counts about twice for the kick and loads each servo with about half as much.
The trials, at tt unless named:

.. list-table::
   :header-rows: 1

   * - Trial
     - burst_current_pct
     - pixel_replica_pct
   * - no feed (as in note 6.8)
     - 6.57
     - 1.81
   * - 110 kohm feed in the pixel
     - 3.70
     - -0.70
   * - 110 kohm in the pixel and in the replica's feed
     - not run
     - 0.02, but dll_lock rang with 25% overshoot and took 189 cycles
   * - 1.1 Mohm feed
     - 0.50
     - -0.51
   * - 1.1 Mohm and 2 x 2 um MOS capacitors to each rail
     - 0.39
     - 0.09, but the servo margin fell to 44.0 deg at ff_hot
   * - 1.1 Mohm and 18 fF of MIM across the nodes (in place until note 4.16)
     - 0.41
     - -0.01

These trials used the 4.2 pF bias wire of the earlier 40 um pitch. The feed carries the pixel's
gate leakage (about 0.1 nA at ff_hot, 0.1 mV), and its node holds about 0.17 mV rms of kT/C
noise that changes over about 160 ns, roughly 0.2% of the stage current from one conversion to
the next, which belongs in the jitter estimate. The two resistors take about 190 um2 of a pixel.

6.12 The feeds and row wires cost the servos their margin
---------------------------------------------------------

With the 21.6 pF row wires and the feeds and capacitors of note 6.11 on the array nodes,
array_bias_loop gave 44.6 deg at ff_hot. The Miller capacitors were enlarged from 128 to 150 um
(N) and from 148 to 175 um (P) square, which lowers the crossover, and the margin at ff_hot came
back to 52.2 deg. The servos then needed about 46 us (tt) to 63 us (ff_hot) after power-up. With
the 1 pF pixel capacitors of note 4.16 they went to 300 and 350 um square.

6.13 The pixel-against-replica row compared two single launches
---------------------------------------------------------------

rail_sensitivity launched its replica line once, from the legs' DC bias, and a lone pixel line
once from the array biases (pixel_replica, -0.18 to 0.01% over the corners in the CI run at
9238a23). The DLL's replica switches every period, so the row did not show that the pixel lines
match the running DLL. Note 4.16 finds what it missed: the running replica runs on its legs'
mean, which the servos copy, while a converting pixel adds its own held kick. The first reading
of this note, that the legs' mean carries the replica's own kick on top of the pixel's, is not
what the runs of note 4.16 show.

rail_sensitivity now runs its replica at half the clock rate as the DLL does, locks the sixteen
stages of its fourth and fifth launches (one of each polarity) to one period, and reads the mean
of its legs over one replica cycle. A new row, pixel_running_replica, launches the pixel line
once with its feed on two sources at those means, the servos' target, and compares it with the
running replica. Before the 1 pF of note 4.16 it read -1.35% (tt) and -2.92% (ff_hot) in scratch
runs, close to the whole circuit's lines. pixel_replica keeps its two single launches (the
replica's first launch of the same run against the pixel on the servoed array), so that a row
once met is still judged.

6.14 A capacitor on the replica legs slows the DLL's lock
---------------------------------------------------------

pixel_replica compares a pixel line launched once on the servoed array with the replica line
launched once from its legs' DC bias. Since the pixel's 1 pF of note 4.16 it reads 0.51 to 3.21%
(CI run at 165c3c7): the pixel's bias no longer moves as its line starts, while the replica's
legs, a diode each, let its own kick build during the launch. Three attempts put a capacitor on
the replica legs inside the bias mirror, so that the replica's single launch is held as the
pixel's is. Each was run in a scratch copy of the circuit of commit 70e2040, with rail_sensitivity
and dll_lock at the corners named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - pixel_replica
     - dll_lock
   * - 1: 1 pF of MIM across VBN_R and VBP_R, as in each pixel
     - 0.026 (tt), 0.036 (ss_hot), 0.049 (ss_cold), 0.012 (ff_cold), 0.027% (ff_hot), met;
       pixel_running_replica 0.05 to 0.42%
     - ff_hot: not locked in 257 cycles, replica error 4.2% at the end of the run; ss_cold: the
       operating point failed ("timestep too small")
   * - 2: 250 fF across the legs
     - 0.36 (tt), 0.71% (ff_hot), not met
     - ff_hot: 125 cycles, 0.44%
   * - 3: 500 fF across the legs
     - 0.15 (tt), 0.07 (ss_hot), 0.09 (ss_cold), 0.30 (ff_cold), 0.30% (ff_hot), met
     - ff_hot: 217 cycles, over the 200-cycle row; ss_cold: the operating point failed

A fourth run, 1 pF from each leg to its own rail, also failed its operating point at ss_cold. The
leg node's time constant, its capacitance over the diode's transconductance, has to be long
against the sixteen stages of one launch to hold the kick, and then sits close to the DLL's own
settling: lock at ff_hot goes from 97 cycles without a capacitor to 125 (250 fF), 217 (500 fF)
and more than 257 (1 pF). No capacitor is kept, and pixel_replica stays listed with the figures
of the CI run. The row that judges what the pixels see in use, the pixel on the running replica's
mean (pixel_running_replica), is met at every corner. Why the operating point fails at ss_cold
with a capacitor on the legs, when the circuit's DC network is unchanged, is not found.
