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
       pixel), run as ``make conversion`` until it fits the sign-off run time (pending)
   * - R2
     - The periphery's clock insertion delay (170 to 570 ps over corners) sat in the in-pixel
       latency budget of 0.30 LSB.
     - blocking
     - The code is referred to edge 0 at the pixel's CLKW input. The insertion delay is an
       array offset and is given per corner.
     - clock_insertion prints the insertion delay at every corner; conversion uses one
       ``T_LAT`` at every corner (pending)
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
     - Icarus logic bench end cases (``make logic``); conversion and tdc_full codes (pending)
   * - R9
     - A first-FB flag gated onto REF could make a false REF edge and hold the loop at the
       fastest rail.
     - blocking at fast corners
     - The first FB edge enables the REF flip-flop through its D input.
     - dll_lock from reset; release stepped through a period at ff_cold and ss_hot (pending)
   * - R10
     - A photon from before the window looked like a real photon at the first boundary.
     - minor
     - Such a photon is strobed at edge 1 with c = 0 and m = 16, so its code is -1 and VALID is
       low.
     - Icarus logic bench; conversion start ``stale`` prints ``stale_valid`` (pending)
   * - R11
     - Whole-circuit benches needed 23 to 59 minutes, past the run limit.
     - margin
     - The DLL locks alone first, and the whole circuit starts from its biases with ``.ic``,
       one pixel per start side by side.
     - CPU time of every bench in the README. The whole-circuit benches still need more than an
       hour at tt and run outside sign-off (pending ``whole_circuit_runtime``)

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
     - Icarus logic bench (EN without DONE, code -1); conversion start ``stale`` (pending)
   * - S2
     - A photon in the last period is strobed by edge 64, and WIN falling just after it would
       load CODE before the latches and the ones count have settled.
     - blocking
     - window_ctrl raises LOAD two periods after the last edge and CLR one period later. SYNC is
       accepted only after CLR, and CLR is also held through reset.
     - Icarus logic bench window timing; tdc_full start ``late`` (period 63, pending); the
       STROBE to CODE constraint comes with the logic flow (pending)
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
     - conversion and tdc_full apply it (both pending); the model's share is open with the
       model
   * - S5
     - The array legs carry about 15 uA each into 50 pF, a time constant near 500 ns, so they
       need microseconds, not 200 cycles, to settle to 0.2%.
     - blocking
     - The array biases get their own ready time, measured in dll_lock (``array_ready_us``),
       and no window may start before it. The 200-cycle row still judges the replica.
     - dll_lock; the whole-circuit benches start the array legs at their settled value
