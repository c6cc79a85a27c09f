======================================
cestdc design review findings
======================================

1 Findings on the plan
======================

The plan was reviewed before any circuit was drawn, by working concrete cases through it.
The table lists every fault that was shown, the fix now in the design, and the run that covers it.
A run named as pending is listed in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The strobe gate and the counter decided the strobed edge separately, so a photon at
       5.3 ns could be strobed at one edge, counted at the next and strobed again (code 32
       instead of 43).
     - blocking
     - One decision. EN clocks the capture of a shared Gray count, STROBE sets DONE, and only
       one strobe reaches the latches in a window.
     - conversion (two starts 10 ps either side of a code boundary, STROBE pulses counted per
       pixel) at every corner
   * - R2
     - The periphery's clock insertion delay (170 to 570 ps over corners) sat in the in-pixel
       latency budget of 0.30 LSB.
     - blocking
     - The code is referred to edge 0 at the pixel's CLKW input. The insertion delay is an
       array offset and is given per corner.
     - clock_insertion prints the insertion delay at every corner; boundary_offset prints the
       line zero against the one ``T_LAT`` (-197 ps) at every corner, within 0.15 LSB
       (``latency_spread``); conversion uses the same ``T_LAT``
   * - R3
     - REF came from a sharp launch copy and FB from a starved stage, so the two taps differed
       by 32 to 55 ps and the line locked about 4.7% short.
     - blocking
     - REF taps the lead-in output and FB taps stage 16, through identical tap buffers. Every
       line node carries one tap buffer, so every stage sees the same load.
     - dll_lock ``replica_error_pct`` (sixteen stages alone)
   * - R4
     - The replica's own mismatch (sigma/4 of a period) was missing from the DNL budget.
     - blocking
     - Stage mismatch is designed to 3.5% with 5% as the limit, and the model draws a fresh
       replica for each pixel.
     - line_mismatch; linearity (pending)
   * - R5
     - At the rows' own limits the DNL budget summed to 0.76 LSB.
     - margin
     - The replica error is designed to 1.0%.
     - dll_lock ``replica_error_pct`` against the 1.0% target
   * - R6
     - The array's 150 to 195 pF of bias load sat inside the loop, a pole far below crossover.
     - blocking
     - Replica legs inside the loop, array legs outside it, each array line under 50 pF.
     - dll_lock with 50 pF on each array leg, ``array_bias_error_pct`` and ``array_ready_us``
   * - R7
     - An in-pixel synchronous counter cost 7.3 to 8.8 uA and broke the 12 uA logic row.
     - blocking
     - Shared Gray counter in the periphery, capture register in the pixel clocked once a
       window.
     - logic_flow power from an Icarus activity file (pending)
   * - R8
     - The codes ran from 1 to 1024 and the clamp made the last code two LSB wide.
     - blocking
     - CODE = 16 c + 15 - m with c = N - 1, no clamp, a negative code is invalid.
     - Icarus logic bench end cases (``make logic``); conversion and tdc_full codes
   * - R9
     - A first-FB flag gated onto REF could make a false REF edge and hold the loop at the
       fastest rail.
     - blocking at fast corners
     - The first FB edge enables the REF flip-flop through its D input.
     - dll_lock from reset at every corner; ``make rst_release`` steps the release through a
       period (10.5, 11, 11.5 and 12 ns) at ff_cold (91 to 92 cycles) and ss_hot (89 to 90)
   * - R10
     - A photon from before the window looked like a real photon at the first boundary.
     - minor
     - Such a photon is strobed at edge 1 with c = 0 and m = 16, so its code is -1 and VALID is
       low.
     - Icarus logic bench; conversion start ``stale`` prints ``stale_valid``
   * - R11
     - Whole-circuit benches needed 23 to 59 minutes, past the run limit.
     - margin
     - The DLL locks alone first, and the whole circuit starts from its biases with ``.ic``,
       one pixel per start side by side.
     - CPU time of every bench in the README. Each whole-circuit bench now finds its lock point
       by a VCTRL search on the replica line (L11)

2 Findings of the second review
===============================

A second review worked five more cases through the plan. Every case held for the plan as it was
written. The table gives the fix now in the design and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The previous window left m = 5 in the latches. A photon before edge 0 holds HIT high
       until 1.5 ns after edge 0, EN rises and falls in the first low phase, no strobe follows,
       and a flag set by EN reports code 10 as valid.
     - blocking
     - The valid flag is DONE, which only STROBE sets, sampled when LOAD rises. A photon that
       passed all 16 stages before edge 1 still gives code -1, which is invalid.
     - Icarus logic bench (EN without DONE, code -1); conversion start ``stale``
   * - S2
     - A photon in the last period is strobed by edge 64, and WIN falling just after it would
       load CODE before the latches and the ones count have settled.
     - blocking
     - window_ctrl raises LOAD two periods after the last edge and CLR one period later. SYNC is
       accepted only after CLR, and CLR is also held through reset.
     - Icarus logic bench window timing; tdc_full start ``late`` (period 63); the STROBE to
       CODE constraint comes with the logic flow (pending)
   * - S3
     - The coarse-fine boundary offset b was aimed at zero. Gate delays 30% short at ff_cold
       give b = -37 ps, so every code 16 c + 15 is 0.3 LSB wide too much and the DNL model
       does not see it.
     - blocking
     - The strobe gate decides on HIT itself, one lead-in delay ahead of the line zero, so b is
       the gate delays less one locked stage delay. A block run at tt (photon stepped by 50 ps
       around an edge) reads m = 0 at the decision and m = 16 just after it, so b lies inside
       one LSB there.
     - b at every corner and in the model is open (``boundary_offset`` in the pending list)
   * - S4
     - 16 mA of array current through 0.3 ohm of grid puts the middle pixels 5 mV below the
       replica, which slows the line by about 1.7%, three times the pixel-against-replica term.
     - blocking
     - The grid must hold the drop from the replica to the farthest pixel to 1 mV on each rail.
       The whole-circuit benches run every pixel 1 mV below VDD and 1 mV above ground.
     - conversion and tdc_full apply it; the model's share is open with the model
   * - S5
     - The array legs carry about 15 uA each into 50 pF, a time constant near 500 ns, so they
       need microseconds, not 200 cycles, to settle to 0.2%.
     - blocking
     - The array biases get their own ready time, measured in dll_lock (``array_ready_us``),
       and no window may start before it. The 200-cycle row still judges the replica.
     - dll_lock; the whole-circuit benches start the array legs at their settled value

3 Findings on the first landed circuit
======================================

The first landed circuit was read as netlists and run logs, and its revised plan was read once
more. The table gives each fault that was shown, the fix and what covers it. Parts marked open
are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The 38-transistor sense latch made 73% of an 830-transistor pixel, and the conversion
       bench never finished within the run limit.
     - blocking
     - A 12-transistor gate-input latch, an 18-transistor line cell and a 355-transistor pixel.
     - conversion at every corner and tdc_full at tt inside ``signoff run``; CPU times in the
       README
   * - L2
     - The track switches read rising and falling nodes up to 47 ps apart at ss.
     - blocking
     - The line node reaches the latch through two gates only, with an inverter's trip point.
     - latch_decision, a project row of at most 12 ps at every corner
   * - L3
     - With VCTRL at VDD at ss_cold the V-to-I sat at its ceiling and the replica ran 22% slow.
     - blocking
     - A wider stage (0.66 of a period at ss_cold with its gates 0.1 V inside the rails) and a
       thick-oxide V-to-I in weak inversion, whose threshold keeps every lock point 0.36 V or
       more inside the rails. The gates stop 0.15 to 0.45 V short of the rails with VCTRL on
       VDD (design note 5.6).
     - line_range rows (minimum and maximum delay, control margin, loop gain) at every corner;
       dll_lock at every corner
   * - L4
     - Array and replica diodes of minimum size gave 10 to 16% sigma between them.
     - blocking
     - Each array node is driven by a servo that holds it at the replica's gate voltage with a
       968 um2 input pair (design notes 6.1 to 6.5).
     - ``array_bias_sigma`` (30 fixed seeds of the bias mirror, at most 0.5%) and
       ``array_bias_error`` (at most 0.2%) at every corner; ``array_bias_margin`` and the
       array's ready time from array_bias_loop
   * - L5
     - The NMOS and PMOS leg ratios differed (1:5 and 1:4.2).
     - margin
     - Equal copy ratios, leg diodes an eighth of the starving devices (the NMOS one 0.30 um
       against 0.40 um), and long mirrors out of weak inversion. line_delay and line_mismatch
       lock their own line to one period through the bias mirror at their own corner.
     - ``rise_fall``, a project row of at most 5% at every corner
   * - L6
     - The array clock load was half what the pixels present.
     - margin
     - The array's CLKW load (25.1 pF) comes from the pixel's measured gate load and the row
       wires in ``cestdc/design.py``, every bench takes it from ``design_params.sp``, and the
       driver was resized on it (design notes 3.10, 3.11). The strobe gate's CLKW devices
       were narrowed to 3.0 to 3.4 fF a pixel (design note 1.10).
     - clock_load (``pixel_clock_load``, ``clock_load_design``) and clock_insertion
       (``clkw_edge``) at every corner
   * - L7
     - The DLL drew 244.8 uA against 250 uA.
     - margin
     - The lighter line cell, fewer mirror legs and a half-rate replica with a PFD and pump
       for each edge (design note 5.8).
     - dll_lock ``dll_current_ua`` at tt, read against 225 uA in the README
   * - L8
     - The fresh-machine set-up installed only the Python packages.
     - minor
     - ``.ci/run`` installs make, Icarus and patch from Debian where they are missing and fails
       with a plain message for ngspice 45 and signoff.
     - the clean-clone CI run
   * - L9
     - A series resistor from the replica legs to the array could not both isolate the loop and
       carry the array's gate leakage.
     - blocking
     - No series resistor is used. The array servos supply the array's gate leakage, which
       array_bias_mismatch loads on the array nodes (20,480 starving gates of each kind).
     - ``array_bias_error``, leakage included, at every corner
   * - L10
     - The array's rail drop and its own switching were in no budget.
     - margin
     - The whole-circuit benches run every pixel 1 mV off each rail and put three photons in one
       period. rail_sensitivity measures 0.65 to 1.01 %/mV, so the pixels' starving sources must
       stay within 0.14 mV of the legs' rails (design note 6.10). Each pixel takes its biases
       through its own 1.1 Mohm feeds with 1 pF across them, so a pixel line runs within 0.22
       to 0.44% of the running replica and a burst of every pixel moves the array current by
       0.05 to 0.16% (from 2.85 to 10.50%) against 0.2% (design notes 6.8, 6.9, 6.11, 4.16).
     - rail_sensitivity (``pixel_running_replica``; ``pixel_replica``, the single launches,
       listed) and burst_coupling (``burst_coupling``) at every corner; conversion prints the
       bias excursions
   * - L11
     - Each whole-circuit bench spent 7 to 13 minutes locking the DLL from reset.
     - margin
     - The lock point is found by two VCTRL sweeps on the replica line, and the whole circuit
       runs closed-loop from it and prints VCTRL's drift.
     - conversion and tdc_full (``vctrl_drift_mv``)
   * - L12
     - The boundary offset had to sit within a 20 ps window at typical.
     - margin
     - The strobe gate's arm is starved from the pixel's bias nodes, a locked delay of 80 to
       92 ps ahead of the decision latch, so b is 0.58 to 0.75 LSB with 85 ps unlocked at tt
       (design note 1.6). A photon 10 ps ahead of the capture boundary is still strobed late
       (design note 1.8, listed as ``late_strobe``).
     - boundary_offset (``boundary_offset``) at every corner
   * - L13
     - A mid-supply reference has almost no overdrive at 1.08 V and -20 C.
     - margin
     - The latch has no reference. Its input is a clocked inverter.
     - latch_decision
   * - L14
     - Documents overstated the short-window code at ff_cold, the pixel-replica match and
       the pixel current, and omitted the last code's width, the count's hold and RST's length.
     - minor
     - Narrowed and stated (design notes 1.9, 3.12, 4.14, 4.15, 5.10, 6.13).
     - README; ``signoff/pending``
   * - L15
     - Each converting pixel line ran 1.3 to 2.6% fast against the period, and at ff_hot the
       first bin read code -1: the pixel's feed held its line's kick, which the running
       replica does not carry, and pixel_replica compared two single launches.
     - blocking
     - 1 pF across each pixel's bias nodes and servo Miller capacitors of four times the area;
       rail_sensitivity compares against a replica running at half the clock rate (design
       note 4.16).
     - ``pixel_running_replica`` at every corner; conversion (``code_error_short``);
       ``array_bias_margin``
   * - L16
     - Documents said every start stayed valid at ff_hot, where a photon just after the code
       zero still reads code -1 with VALID low.
     - minor
     - Stated as a first code narrower than one LSB (design note 4.14).
     - README; dnl in ``signoff/pending``
   * - L17
     - Photons just ahead of a capture boundary read up to 4 LSB low at the ss corners, and
       those ahead of the last boundary read invalid.
     - blocking
     - Not mended yet; seven strobe-gate attempts missed (design notes 1.8, 1.11, 1.12).
     - boundary_codes, ``make boundary_codes`` (``code_error_boundary``, listed)
