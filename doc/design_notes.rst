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
