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
