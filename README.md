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
       └─► dll: lead_in, replica fine_line, pfd, charge_pump, replica_buffer,
                loop_filter, bias_mirror ── VBN, VBP ────────────────────────► every pixel
```

Each line cell holds a current-starved inverter, a tap inverter and a 12-transistor sense latch
whose input is a clocked inverter, so the line node drives two gates and the latch trips at an
inverter's threshold. The latches stay open while the edge runs and close on the strobed CLKW
edge. STROBE is held until CLR and is the pixel's DONE flag. A line cell has 18 transistors and a
pixel 355.

## 2 Results

Every figure below is from the schematic (no block is drawn yet) and names the bench that made
it. Each was run with `signoff sim signoff/cestdc.toml BENCH --corner CORNER`, which repeats it.
The rows of the specification that are not met or not measured yet are listed, with their
reasons, in `signoff/pending`, which CI prints.

| row or figure | specification | result | bench |
|---|---|---|---|
| DLL lock time | at most 200 cycles | 44 (tt), 54 (ff_cold), 59 (ff_hot); no lock within 256 cycles at ss_hot and ss_cold | dll_lock |
| replica delay error | at most 1.5% | 0.02% (tt), 0.41% (ff_cold), 0.75% (ff_hot), 6.9% (ss_hot), 9.3% (ss_cold) | dll_lock |
| DLL current at tt | at most 250 uA, designed to 225 uA | 229.4 uA | dll_lock, tt |
| array bias ready time, 0.2% on 50 pF | stated, no window before it | 3.3 us (tt), extrapolated from the run | dll_lock, tt |
| replica buffer phase margin | at least 60 deg | 73.7 to 82.8 deg over the five corners | buffer_ac |
| code error, 8-count window, 12 starts | at most 1 LSB | 1 LSB at tt, ss_hot, ff_cold and ff_hot, one STROBE per window; no lock point at ss_cold | conversion |
| code error, full window | at most 1 LSB | 0 LSB at three starts (codes 50, 504, 1021) | tdc_full, tt |
| pixel analog current at 1 M conversions/s | at most 2 uA | 0.53 uA (532 fC a conversion, 2.2 nA idle) | tdc_full, tt |
| VCTRL excursion from the lock point during a run | | 2.0 mV (tt), 4.4 mV (ff_cold), 6.7 mV (ff_hot), 148 mV (ss_hot) | conversion |
| stage mismatch sigma | at most 5% of an LSB | 3.74% (mean of 30 fixed-seed samples) | line_mismatch, tt |
| latch decision, rising against falling node | within 12 ps (project row) | -5.9 (tt), 6.2 (ss_hot), -1.8 (ss_cold, at 130 ps a stage), -3.6 (ff_cold), 4.0 ps (ff_hot) | latch_decision |
| stage delay at the fixture bias (41 uA) | | 126.5 ps, rise against fall 1.9%, 119 fC a photon edge | line_delay, tt |
| photon to HIT, dead time, front-end charge | | 60 ps, 13.6 ns, 72 fC | front_end, tt |
| clock insertion delay, CLK to CLKW | array offset, given per corner | 259 ps (tt) | clock_insertion |
| DNL, INL, jitter, model agreement | model rows | the model is not built yet | |
| logic bench failures, unknown outputs after reset | 0 and 0 | 0 and 0 | `make logic` (Icarus, outside sign-off) |

At ss_hot the line reaches one period only with VCTRL at 1.06 V, and at ss_cold its fastest
setting is 1.03 periods, so the DLL cannot lock at either corner. The loop drives VCTRL up to
where the pump and buffer lose their headroom. The conversion bench finds no lock point at
ss_cold, and at ss_hot its VCTRL falls away from the lock point during the run.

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
| RST, IREF | DLL | input | forces the fastest delay; 5 uA reference current |
| VCTRL | DLL | output | loop control voltage, for observation |

## 4 Getting started

The first command installs the Python packages, builds the co-simulated logic and runs one
conversion of twelve photons at the typical corner, which takes about 26 CPU minutes. The second
runs the Icarus logic testbench, the unit tests and the whole sign-off, as CI does.

```
python3 -m pip install -r requirements.txt && make conversion
make test
```

## 5 Assumptions

The figures rest on the following assumptions.

| item | value |
|---|---|
| SPAD (bench model) | 30 fF cathode capacitance with routing, 10 V breakdown (anode at -10 V, excess bias equal to VDD), 1 kohm series resistance, 40 uA latching current |
| quench gate bias VQ | 0.2 V |
| array | 32 x 32 pixels: 50 pF on each array bias line, 5 pF on CLKW, 1 pF on WIN and CLR |
| reference plane of the code | edge 0 at the pixel's CLKW input; the clock insertion delay of the periphery is an array offset given per corner |
| latency constant t_lat | -200 ps, one value at every corner (`cestdc/design.py`) |
| supply drop, replica to farthest pixel | at most 1 mV on each rail |
| reference current | 5 uA into IREF |

## 6 Verification

Every bench is a plain ngspice deck or a Python command bench under `cestdc/benches`, run by
`signoff` at the corners of `signoff/cestdc.limits.toml` (tt, ss_hot, ss_cold, ff_cold, ff_hot).
The whole-circuit benches find the DLL's lock point by two VCTRL sweeps on the replica line
(dll_lock judges the lock from reset), take a snapshot of every DLL node at that point, and start
the whole circuit from it with `.ic`. Every block then runs as transistors, closed-loop, with the
logic co-simulated in Icarus and one pixel per photon side by side, and the bench prints how far
VCTRL moves from the lock point. The table lists the benches and the CPU time of one run at tt,
taken while six runs shared the machine.

| bench | what runs | CPU at tt |
|---|---|---|
| dll_lock | DLL from reset, 50 pF array bias load, 260 cycles | 5.5 min |
| buffer_ac | replica buffer, loop broken at its output, four control voltages | 10 s |
| line_delay | lead-in and fine line at the fixture bias | 10 s |
| line_mismatch | the same, one fixed-seed mismatch sample | 10 s a sample |
| latch_decision | real bias mirror, lead-in and six line cells, bisection of two strobe times | 1 min |
| front_end | SPAD model, front end and lead-in | 3 s |
| clock_insertion | clock gate on the 5 pF array clock load | 1 s |
| conversion | lock point, then 13 pixels in one 8-count window | 26 min |
| tdc_full | lock point, then 3 pixels in one 64-count window | 26 min |

A whole `signoff run` on a clean clone took 34 minutes on 8 cores (179 CPU minutes), with
conversion at five corners, tdc_full, dll_lock at five corners, 30 line_mismatch samples and
the planted fault.

The Python measurements have pytest tests in `tests/`, and the logic has a self-checking Icarus
testbench, run with
`iverilog -g2012 -s logic_tb -o build/logic/logic_tb.vvp benches/logic/logic_tb.sv rtl/*.sv && vvp -n build/logic/logic_tb.vvp`.
The planted fault `tests/faults/replica_buffer_cap.patch` shrinks the replica buffer's output
capacitor and must fail the phase-margin row.

## 7 Tools

The project needs ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Icarus Verilog
(co-simulated through ngspice's d_cosim), Python 3 with numpy, scipy, matplotlib and pytest, and
`signoff`, the project's sign-off command. Only a run whose last line reads `SIGNOFF PASS` is
signed off. Rows and parts that are not met or not built yet are listed in `signoff/pending`.
