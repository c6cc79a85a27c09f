# cestdc

cestdc is an in-pixel time-to-digital converter for SPAD fluorescence-lifetime image sensors on
IHP SG13G2. Each pixel converts the arrival time of the first photon in a 128 ns window into a
10-bit code with a 125 ps LSB. A 6-bit Gray count of the 500 MHz clock, shared by the array,
gives the coarse part, and a 16-stage current-starved inverter line in the pixel, with a
sense latch on every stage, interpolates the last fraction of a period. A delay-locked loop at
the array periphery locks a replica of the pixel line to one clock period and drives the
starving biases of every pixel, so the LSB follows process, supply and temperature without trim.

## 1 Block diagram

The periphery serves an array of 32 x 32 pixels.

```
  periphery                                                       pixel
  CLK ─┬─► clock_gate ──────── CLKW ────────┬──► strobe_gate ◄── HIT ◄── spad_frontend ◄── SPAD
  SYNC ┼─► window_ctrl (SV) ── WIN, CLR ────┤      │ EN, DONE          STROBE (= DONE)
  TEST ┘   gray_counter (SV, CLKW) ── GRAY ─┼──► pixel_logic (SV)    HIT ──► lead_in ──► fine_line
       │                                    │      CODE[9:0], VALID ◄──────── Q[16:1] ─────┘
       └─► dll: clock_divider, replica fine_line, pfd x2, charge_pump x2, replica_buffer x2,
                loop_filter, bias_mirror, array_bias ── VBN, VBP ────────────► every pixel
```

Each line cell holds a current-starved inverter, a tap inverter and a 12-transistor sense latch
whose input is a clocked inverter, so the line node drives two gates and the latch trips at an
inverter's threshold. The latches stay open while the edge runs and close on the strobed CLKW
edge. STROBE is held until CLR and is the pixel's DONE flag. The fine line is drawn as one row of
nineteen identical cells (left dummy, lead-in, sixteen stages, end dummy), 110.7 um by 9.6 um,
and every bench simulates its extracted netlist, the DLL's replica included. A line cell has 18
transistors and a pixel 375. Each pixel takes VBN and VBP through its own 1.1 Mohm feeds, with
1 pF of MIM across its two bias nodes. The feeds keep a burst of conversions off the array's
nodes, and the capacitor holds the kick of a converting line's starving gates to a fraction of a
millivolt, because the running replica, whose legs return each kick within a few nanoseconds,
carries none (design notes 6.11 and 4.16). The strobe gate's arm is starved from the same nodes,
which makes up the locked part of the boundary offset.

The replica line runs at half the clock rate from a divide-by-two whose output is high for one
period, and each of its edges has its own PFD, charge pump and replica buffer, so the loop still
compares once a clock cycle while the line switches half as often. The array's bias lines are
driven by two servos that hold them at the mean of the replica legs' gate voltages and supply
the array's gate leakage. Their Miller capacitors (about 130 and 180 pF) keep them stable on the
pixels' 1 nF of bias capacitance behind the feeds.

![drawn fine line](doc/fine_line.png)

## 2 Results

The fine line is extracted from its drawing in every figure below, and every other block is
simulated from its schematic. The figures come from the clean-clone `.ci/run` at commit 165c3c7
unless the bench column says otherwise, and each can be repeated with
`signoff sim signoff/cestdc.toml BENCH --corner CORNER`. Every figure of the table that the bench
column does not date was read back from that run's logs at each corner. The rows of the
specification that are not met or not measured are listed, with their reasons, in
`signoff/pending`, which CI prints.

| row or figure | specification | result | bench |
|---|---|---|---|
| DLL lock time | at most 200 cycles | 87 (tt), 89 (ss_hot), 71 (ss_cold), 91 (ff_cold), 97 (ff_hot) | dll_lock |
| replica delay error | at most 1.5%, designed to 1.0% | 0.21% (tt), 0.41% (ss_hot), 0.12% (ss_cold), 0.16% (ff_cold), 0.49% (ff_hot) | dll_lock |
| DLL current at tt | at most 250 uA, designed to 225 uA | 241.5 uA, 16.5 uA over the design value | dll_lock, tt |
| replica buffer phase margin | at least 60 deg | 73.7 to 82.7 deg over the five corners | buffer_ac |
| line delay, VCTRL on VDD (project row) | at most 0.7 periods | 0.42 (tt), 0.66 (ss_hot and ss_cold), 0.28 and 0.30 (ff) | line_range |
| line delay, VCTRL on VSS (project row) | at least 1.4 periods | 2.7 (ff_cold) to 4.1 (ss_cold) | line_range |
| lock point of VCTRL, distance from the nearer rail (project row) | at least 0.3 V | 0.36 V (ss_cold) to 0.58 V (tt) | line_range |
| loop gain a cycle, Icp*Kd/C (project row) | 0.03 to 0.5 | 0.12 (ss_hot) to 0.28 (ff_cold) | line_range |
| rise against fall, line locked through the mirror (project row) | within 5% | -2.0% (tt) to -4.8% (ff_hot) | line_delay |
| stage mismatch sigma | at most 5% of an LSB | 3.57% (mean of 30 fixed-seed samples) | line_mismatch, tt |
| latch decision, rising against falling node (project row) | within 12 ps | -4.4 (tt), 6.7 (ss_hot), -4.8 (ss_cold), -10.3 (ff_cold), 3.1 ps (ff_hot) | latch_decision |
| array current against the replica's, leakage included (project row) | within 0.2% | -0.04% (tt, ss_hot, ss_cold), -0.06% (ff_cold), 0.06% (ff_hot) | array_bias_mismatch |
| array current against the replica's, sigma (project row) | at most 0.5% | 0.34% (30 fixed seeds) | array_bias_mismatch, tt |
| array servo phase margin (project row) | at least 45 deg | 70.3 (tt), 68.1 (ss_hot), 88.5 (ss_cold), 72.5 (ff_cold), 51.3 deg (ff_hot) | array_bias_loop |
| pixel line on the running replica's mean leg voltages against the replica running at half the clock rate (project row) | within 0.5% | 0.35% (tt), 0.34% (ss_hot), 0.44% (ss_cold), 0.33% (ff_cold), 0.22% (ff_hot), the pixel slower | rail_sensitivity, design note 4.16 |
| pixel line on the servoed array against the replica's first launch from idle (project row) | within 0.5% | 1.69% (tt), 0.54% (ss_hot), 0.51% (ss_cold), 3.18% (ff_cold), 3.21% (ff_hot), not met, listed: the replica's first launch carries a kick that the running replica never has | rail_sensitivity, design notes 4.16, 6.13 and 6.14 |
| array current while every pixel converts at once (project row) | at most 0.2% | 0.085% (tt), 0.053% (ss_hot), 0.050% (ss_cold), 0.160% (ff_cold), 0.164% (ff_hot) | burst_coupling |
| stage delay against the pixel's rail offset, both rails | for the rail assumption | 0.84 %/mV (tt), 0.64 (ss_hot), 0.74 (ss_cold), 1.00 (ff_cold), 0.84 (ff_hot) | rail_sensitivity |
| CLKW gate load of a pixel (project row) | at most 4 fF | 3.17 (tt), 2.99 (ss_hot), 2.98 (ss_cold), 3.36 (ff_cold), 3.36 fF (ff_hot) | clock_load, single runs at 70e2040 (design note 1.10) |
| CLKW edges on 25.1 pF (project row) | at most 100 ps | 55 (tt), 83 (ss_hot), 77 (ss_cold), 39 (ff_cold), 44 ps (ff_hot) | clock_insertion, single runs at 70e2040 |
| clock insertion, CLK to CLKW rising (array offset) | | 322 (tt), 491 (ss_hot), 486 (ss_cold), 228 (ff_cold), 244 ps (ff_hot) | clock_insertion, single runs at 70e2040 |
| clock power a pixel at 1 M windows/s | | 3.83 uA at tt, 3.37 to 4.40 uA over the corners | clock_insertion, single runs at 70e2040 |
| coarse-fine boundary offset b (project row) | 0 to 1 LSB | 0.63 (tt), 0.86 (ss_hot), 0.82 (ss_cold), 0.46 (ff_cold), 0.48 LSB (ff_hot), unlocked part 113 ps at tt | boundary_offset, single runs at 70e2040 |
| line zero against t_lat = -180 ps (project row) | within 0.15 LSB | -0.05 (tt), -0.09 (ss_hot), -0.09 (ss_cold), 0.03 (ff_cold), 0.08 LSB (ff_hot) | boundary_offset, single runs at 70e2040 |
| code error, 8-count window, 12 starts | at most 1 LSB | 1 LSB (tt, ss_hot, ss_cold, ff_cold), 0 LSB (ff_hot), every start valid (single runs at 70e2040); at ff_hot a photon just after the code zero still reads code -1 with VALID low and is lost, so the window's first code is narrower than one LSB there; one STROBE per window, stale start invalid. The twelve starts hold no photon within about 20 ps of a capture boundary, and for such photons the row is not met (next row) | conversion (design notes 4.14, 4.16) |
| code error, photons 2 ps apart from 19 ps ahead of a capture boundary to 3 ps past it, at CLKW edge 4 and the window's last edge (project row) | at most 1 LSB | not met, listed: the photons ahead of the last boundary read invalid at every corner (design note 1.12); at edge 4 a photon just ahead of the boundary reads up to 3 LSB low (ss_hot) and 4 LSB low (ss_cold), because the decision latch resolves late and STROBE follows it, and one 1 ps past it reads 10 LSB high at ss_hot, because its late capture took the next count; within 1 LSB at edge 4 at tt, ff_cold and ff_hot | boundary_codes, clean-clone run at 45554f9; the same codes in `make boundary_codes` at 61d3edf, outside sign-off (`doc/boundary_codes.csv`; design notes 1.8, 1.11, 1.12, 4.19) |
| code error, full window | at most 1 LSB | 0 LSB at three starts (codes 50, 504, 1021) | tdc_full, tt, single run at 70e2040 |
| pixel analog current at 1 M conversions/s | at most 2 uA | 0.58 uA (579 fC a conversion up to LOAD, without the clearing by CLR that follows it, 2.2 nA idle), VCTRL drift 1.8 mV | tdc_full, tt, single run at 70e2040, design note 4.15 |
| DNL, INL, jitter, model agreement | model rows | the model is not built yet; the window's last code is 1 - b wide, DNL -0.46 to -0.86 LSB over the corners from boundary_offset's b; no photon reads it at all in boundary_codes at any corner (clean-clone run at 45554f9) | boundary_offset (b), boundary_codes, design notes 1.9 and 1.12 |
| logic bench failures, unknown outputs after reset | 0 and 0 | 0 and 0 | `make logic` (Icarus, outside sign-off) |

The array servos draw 28.3 uA at tt and need 285 us after power-up and 312 us after the reset's
release to bring the array current within 0.2% of the replica's (array_bias_loop, tt; 239 to
427 us over the corners). The
replica line switches 188 fC an edge at tt and now runs at half the clock rate.

## 3 Ports

The pixel and the periphery connect through the ports below. Every block also has its supply
pair, and the pixel keeps its analog supply (VDDA) apart from the logic supply.

| port | block | direction | function |
|---|---|---|---|
| SPAD | pixel | inout | SPAD cathode, recharged through the quench PMOS |
| VQ | pixel | input | quench gate bias, sets the dead time |
| CLKW | pixel | input | array clock, edges 0 to the last edge of the window only |
| WIN, CLR | pixel | input | window open; CLR clears STROBE (DONE) after each window and during reset |
| VBN, VBP | pixel | input | starving biases from the DLL's array legs |
| EN, DONE | pixel | output | capture clock and conversion flag to the pixel logic |
| GRAY[5:0], LOAD | pixel logic | input | shared Gray count; loads CODE two periods after the window |
| CODE[9:0], VALID | pixel logic | output | result, held until the next window's LOAD |
| CLK, SYNC, TEST, RST_N | periphery | input | 500 MHz clock, window start, 8-count window, logic reset |
| RST | DLL | input | forces the fastest delay; hold it until VCTRL has reached VDD, because a shorter reset from power-up can leave the loop locked to a multiple of the period (design note 5.10) |
| IREF | DLL | input | 5 uA reference current |
| VCTRL | DLL | output | loop control voltage, for observation |

## 4 Getting started

The first command installs the Python packages, builds the co-simulated logic and runs one
conversion of twelve photons at the typical corner, which takes about 26 CPU minutes. The second
runs the Icarus logic testbench, the unit tests and the whole sign-off, as CI does.

```
python3 -m pip install -r requirements.txt && make conversion
make test
```

`make boundary_codes` runs the boundary_codes bench at the five corners, four at a time
(`JOBS=5` for all at once), and `make crossed` the block benches at the crossed corners; both
record what they print in `doc/`.

## 5 Assumptions

The figures rest on the following assumptions.

| item | value |
|---|---|
| SPAD (bench model) | 30 fF cathode capacitance with routing, 10 V breakdown (anode at -10 V, excess bias equal to VDD), 1 kohm series resistance, 40 uA latching current |
| quench gate bias VQ | 0.2 V |
| array | 32 x 32 pixels at a 112 um pitch, no narrower than the drawn fine line; each row's CLKW, VBN and VBP wires and their spines, 118 mm on Metal3 at 0.183 fF/um (21.6 pF, the OpenROAD flow scripts' ihp-sg13g2 RC table); 3.4 fF of CLKW gate a pixel, so 25.1 pF on CLKW; 20,480 starving gates behind the pixels' feeds on each bias line, with 1 pF across the two bias lines in each pixel; 1 pF on WIN and CLR; wire resistance not modelled (`cestdc/design.py`) |
| reference plane of the code | edge 0 at the pixel's CLKW input; the clock insertion delay of the periphery is an array offset given per corner |
| latency constant t_lat | -180 ps, one value at every corner, in the middle of the line zeros that boundary_offset finds (`cestdc/design.py`) |
| rail difference, pixels' starving sources against the legs' rails | at most 0.14 mV with both rails off together, 0.26 mV (ground alone), 0.28 mV (supply alone), from rail_sensitivity (design note 6.10); the whole-circuit benches run every pixel 1 mV off each rail |
| reference current | 5 uA into IREF |
| periphery timing | the count at the pixels, its preset when CKEN falls included, holds for at least 150 ps after each CLKW edge at the pixels, the window's last edge included; without that, the last codes of the 8-count window read as the full window's last codes, marked valid (design note 3.12) |

## 6 Verification

Every bench is a plain ngspice deck or a Python command bench under `cestdc/benches`, run by
`signoff` at the corners of `signoff/cestdc.limits.toml` (tt, ss_hot, ss_cold, ff_cold, ff_hot).
The whole-circuit benches find the DLL's lock point by two VCTRL sweeps on the replica line
(dll_lock judges the lock from reset), take a snapshot of every DLL node at that point, and start
the whole circuit from it with `.ic`. Every block then runs as transistors, closed-loop, with the
logic co-simulated in Icarus and one pixel per photon side by side, and the bench prints how far
VCTRL moves from the lock point. One whole-circuit run holds at most eight pixels, because ngspice
45's parser overflows a table on a longer co-simulation line (design note 4.18), so conversion
runs its thirteen pixels in two runs of six and seven from the same lock point. The table lists
the benches and the wall time of each run at tt and at ss_cold in the clean-clone run at commit
aee00a9 (`python3 -m cestdc.runtimes`), in which every run was a single ngspice thread and eight
runs shared eight cores, so the wall times stand somewhat above the CPU times.

| bench | what runs | tt | ss_cold |
|---|---|---|---|
| dll_lock | DLL from reset, 50 pF array bias load, 260 cycles | 17.7 min | 17.5 min |
| buffer_ac | replica buffer, loop broken at its output, four control voltages | under 0.1 min | under 0.1 min |
| clock_insertion | clock gate on the array's CLKW load, one 64-period window | 0.2 min | 0.2 min |
| clock_load | two pixels, idle and holding DONE, CLKW charge of each edge | 0.4 min | 0.6 min |
| line_range | bias mirror and replica line, VCTRL on each rail, lock-point search and gain | 2.9 min | 3.7 min |
| line_delay | bias mirror and fine line, lock-point search, then stage delays and charge | 1.2 min | 1.5 min |
| line_mismatch | the same deck, 30 fixed-seed mismatch samples | 38.3 min in all | not run |
| latch_decision | real bias mirror and line cells, bisection of two strobe times | 6.4 min | 9.6 min |
| boundary_offset | three pixels at the lock point, photons bisected through a CLKW edge | 8.9 min | 16.3 min |
| rail_sensitivity | replica line running at half the clock rate and a pixel line, lock on the running replica, pixel rails stepped by 2 mV, pixel on the replica legs' mean | 8.2 min | 10.5 min |
| burst_coupling | one pixel line and 1023 mirrored onto the real servos | 4.0 min | 7.2 min |
| array_bias_mismatch | bias mirror with the array servos on the array's gates, leakage and wires | 8.2 min for 30 samples | 0.3 min |
| array_bias_loop | each servo's loop broken at its input, then 600 us start-ups from power-up and reset | 0.7 min | 0.8 min |
| conversion | lock point, then 13 pixels in one 8-count window, in two whole-circuit runs of 6 and 7 | 33.2 min | 31.6 min |
| tdc_full | lock point, then 3 pixels in one 64-count window | 39.3 min | not run |

One further bench, boundary_codes, runs outside sign-off, by `make boundary_codes`
(configuration `sweeps/boundary_codes.toml`, figures in `doc/boundary_codes.csv`), because it
takes about an hour of one core at each corner: the lock point, the capture boundary bisected on
the held DLL in six runs of three pixels, then 24 pixels in one 8-count window, in three
whole-circuit runs of eight. In the clean-clone run at commit 45554f9, where it still ran inside
sign-off, it took 88.7 to 100.7 minutes a corner, the run took 162 minutes on 8 cores and the
other benches about twice the times in the table; CI stops a run at 120 minutes (design note
4.19). Its row, code_error_boundary, stays in `signoff/cestdc.toml`, where it reads as not run,
and is listed in `signoff/pending` with the figures of the make target. The file comes from
`make boundary_codes` at 4152d77, which records every figure from the bench's own log; it read
the same codes and capture boundaries as the run at 61d3edf.

The clean-clone run at aee00a9 took 79 minutes on 8 cores, 69 of them in the whole circuit's
spec check, and its bench runs add up to 523 minutes of wall time, far above the 200 CPU minutes
that CI aims at; the same benches took 326 minutes in the clean-clone run at afddd58, on a machine
that ran them about 1.7 times as fast (dll_lock 10.1 minutes at tt there, 17.7 here). Five boundary_codes runs at the lowest priority shared the machine for its first 22
minutes and were then stopped. `signoff/cestdc.toml` ended in SIGNOFF OPEN with 24 of 36 spec
items passed, every failure listed in `signoff/pending` (code_error_boundary as not run), and the
planted fault caught; `signoff/fine_line.toml` gave SIGNOFF PASS (DRC, LVS, extraction, the
layout fault, and the extracted stage mismatch over 30 seeds). pytest and the logic testbench
passed.

The drawn fine line has a configuration of its own, `signoff/fine_line.toml`, which judges the extracted line's
stage mismatch over 30 fixed seeds and its DRC, LVS and layout fault.

Each block's shortest bench was also run once at six crossed corners outside the locked set
(`make crossed`, configuration `sweeps/crossed.toml`, every figure in `doc/crossed_corners.csv`):
ss at -20 C with 1.32 V, ff at 85 C with 1.08 V, sf and fs at 25 C with 1.20 V, and ss at 85 C
with best-case passives against ff at -20 C with worst-case passives. line_range, line_delay,
latch_decision, dll_lock, array_bias_loop and rail_sensitivity ran on the circuit of commit
2f2b061 (dll_lock at ss, -20 C, 1.32 V again with the iteration limits of design note 5.11);
buffer_ac, front_end, clock_insertion, clock_load, boundary_offset, burst_coupling and
array_bias_mismatch on the circuit of commit 70e2040, which the later commits leave unchanged;
conversion on the circuit of commit 7d90716;
each bench and corner in a run folder of its own. The table summarises them.

| bench | crossed corners | result |
|---|---|---|
| line_range | all six | met: minimum delay 0.28 to 0.66 periods, maximum 2.6 to 3.5, control margin 0.45 V or more, loop gain 0.13 to 0.26 |
| line_delay | all six | rise against fall -15.2% (sf), 11.9% (fs) and -5.8% (ff, 85 C, 1.08 V) against 5%, not met; the other three within 3.6% |
| latch_decision | all six | 39.0 ps (sf), -41.2 ps (fs) and 22.2 ps (ss, 1.32 V) against 12 ps, not met; -7.8 ps at ff, 1.08 V, -10.5 ps at ff with worst-case passives, 6.5 ps at ss with best-case passives |
| buffer_ac | all six | 75.8 to 80.7 deg, met |
| dll_lock | all six | lock in 75 to 91 cycles, replica error 0.02 to 0.59%, met; current 224 to 244 uA, met, but 278.9 uA at ff, -20 C, 1.32 V against 250 uA, not met (listed as crossed_dll_current) |
| array_bias_loop | all six | servo margin 47.8 deg (ss, 85 C, best-case passives) to 98.6 deg, met; ready 274 to 508 us after power-up and 294 to 458 us after the reset's release |
| rail_sensitivity | all six | pixel line against the running replica 0.32 to 0.49%, met; against the replica's first launch 0.52 to 3.37%, not met, as at the locked corners (listed as pixel_replica) |
| front_end | all six | no rows: HIT 53 to 77 ps after the avalanche, dead time 8.5 to 25.8 ns |
| clock_insertion | all six | CLKW edges 39 to 83 ps, met; insertion 228 to 491 ps (rising CLKW), clock 3.37 to 4.32 uA a pixel |
| clock_load | all six | 2.99 to 3.36 fF a pixel, met; design value above it by 0.04 fF or more |
| boundary_offset | all six | b 0.45 to 0.86 LSB, met; line zero -193 to -176 ps, within 0.11 LSB of t_lat, met |
| burst_coupling | all six | 0.061 to 0.123%, met |
| array_bias_mismatch | all six | array current against the replica's -0.07 to 0.08%, sigma 0.29 to 0.38% over 30 seeds, met |
| conversion | all six | code error 1 LSB at each, met; no invalid code, one STROBE a window, the stale start invalid; VCTRL drift 0.85 to 2.50 mV |
| tdc_full | none | not run: the same circuit as conversion, the whole circuit's shortest bench, over the full window |

The misses of line_delay and latch_decision come from the skew between NMOS and PMOS, which
moves the switching thresholds of the stage and of the latch's input inverter while the mirror
keeps the two starving currents in their fixed ratio. They are listed in `signoff/pending`
(crossed_skew).

`make rst_release` runs dll_lock with the reset released at 10.5, 11, 11.5 and 12 ns, four
phases of one clock period, at ff_cold and ss_hot. On the DLL of commit 24be070, which later
commits leave unchanged, every release locked: 91 to
92 cycles with 0.16% error at ff_cold and 89 to 90 cycles with 0.41% error at ss_hot. The target
prints dll_current as missed at those corners, where its row does not apply.

The Python measurements have pytest tests in `tests/`, and the logic has a self-checking Icarus
testbench, run with
`iverilog -g2012 -s logic_tb -o build/logic/logic_tb.vvp benches/logic/logic_tb.sv rtl/*.sv && vvp -n build/logic/logic_tb.vvp`.
The planted fault `tests/faults/replica_buffer_cap.patch` shrinks the replica buffer's output
capacitor and must fail the phase-margin row, and `tests/faults/fine_line_strobe_short.patch`
draws the strobe line one stage short and must fail LVS.

## 7 Tools

The project needs ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Magic (which draws the
fine line from the kit's device generators, `make layout`), KLayout and Netgen, Icarus Verilog
(co-simulated through ngspice's d_cosim), Python 3 with numpy, scipy, matplotlib and pytest, and
`signoff`, the project's sign-off command. Only a run whose last line reads `SIGNOFF PASS` is
signed off. Rows and parts that are not met or not built yet are listed in `signoff/pending`.
