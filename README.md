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
  SYNC ┼─► window_ctrl (SV) ── CKEN, WIN ───┤      │ EN, DONE          STROBE
  TEST ┘   gray_counter (SV, CLKW) ── GRAY ─┼──► pixel_logic (SV)    HIT ──► lead_in ──► fine_line
       │                                    │      CODE[9:0], VALID ◄──────── Q[16:1] ─────┘
       └─► dll: lead_in, replica fine_line, pfd, charge_pump, replica_buffer,
                loop_filter, bias_mirror ── VBN, VBP, VREF ──────────────────► every pixel
```

## 2 Results

Every figure below is from the schematic (no block is drawn yet) and names the run that made
it. `signoff sim signoff/cestdc.toml BENCH --corner CORNER` repeats any of them. The rows of the
specification that are not met or not measured yet are listed, with their reasons, in
`signoff/pending`, which CI prints.

| row or figure | specification | result | run |
|---|---|---|---|
| DLL lock time | at most 200 cycles | 97 (tt), 73 (ff_cold); no lock within 256 cycles at ff_hot, ss_hot, ss_cold | dll_lock |
| replica delay error | at most 1.5% | 0.09% (tt), 1.18% (ff_cold), 1.87% (ff_hot), 14.0% (ss_hot), 22.4% (ss_cold) | dll_lock |
| DLL current at tt | at most 250 uA | 244.8 uA | dll_lock, tt |
| array bias ready time, 0.2% on 50 pF | stated, no window before it | 2.7 us (tt), extrapolated from the run | dll_lock, tt |
| replica buffer phase margin | at least 60 deg | 72.8 to 79.5 deg over the five corners | buffer_ac |
| stage mismatch sigma | at most 5% of an LSB | 2.78% (mean of 30 fixed-seed samples) | line_mismatch, tt |
| stage delay at the tt lock bias | 125 ps | 124.9 ps, rise and fall within 0.1% | line_delay, tt |
| photon to HIT, dead time, front-end charge | | 63 ps, 13.7 ns, 72 fC | front_end, tt |
| clock insertion delay, CLK to CLKW | array offset, given per corner | 259 ps (tt) | clock_insertion |
| code error, 8-count window, 12 starts | at most 1 LSB | not measured yet | conversion (outside sign-off) |
| code error, full window | at most 1 LSB | not measured yet | tdc_full (outside sign-off) |
| pixel analog current at 1 M conversions/s | at most 2 uA | not measured yet | tdc_full (outside sign-off) |
| DNL, INL, jitter, model agreement | model rows | the model is not built yet | |
| logic bench failures, unknown outputs after reset | 0 and 0 | 0 and 0 | `make logic` (Icarus, outside sign-off) |

The DLL figures come from one full `signoff run`. Its post script first refused the ss_hot and
ss_cold waveforms for a repeated time point, and the figures for those two corners were taken from
the same waveforms after that check was mended (design notes, section 4.3).

## 3 Ports

The pixel and the periphery connect through the ports below. Every block also has its supply
pair, and the pixel keeps its analog supply (VDDA) apart from the logic supply.

| port | block | direction | function |
|---|---|---|---|
| SPAD | pixel | inout | SPAD cathode, recharged through the quench PMOS |
| VQ | pixel | input | quench gate bias, sets the dead time |
| CLKW | pixel | input | array clock, edges 0 to the last edge of the window only |
| WIN, CLR | pixel | input | window open; clears DONE after each window and during reset |
| VBN, VBP, VREF | pixel | input | starving biases and latch reference from the DLL |
| GRAY[5:0], LOAD | pixel logic | input | shared Gray count; loads CODE two periods after the window |
| CODE[9:0], VALID | pixel logic | output | result, held until the next window's LOAD |
| CLK, SYNC, TEST, RST_N | periphery | input | 500 MHz clock, window start, 8-count window, logic reset |
| RST, IREF | DLL | input | forces the fastest delay; 5 uA reference current |
| VCTRL | DLL | output | loop control voltage, for observation |

## 4 Getting started

The first command installs what a fresh machine lacks, builds the co-simulated logic and runs
one conversion of twelve photons at the typical corner, which takes more than an hour of CPU.
The second runs the Icarus logic testbench, the unit tests and the whole sign-off, as CI does.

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
| array | 32 x 32 pixels: 50 pF on each array bias line, 5 pF on CLKW, 5 pF on VREF, 1 pF on WIN and CLR |
| reference plane of the code | edge 0 at the pixel's CLKW input; the clock insertion delay of the periphery is an array offset given per corner |
| supply drop, replica to farthest pixel | at most 1 mV on each rail |
| reference current | 5 uA into IREF |

## 6 Verification

Every bench is a plain ngspice deck or a Python command bench under `cestdc/benches`, run by
`signoff` at the corners of `signoff/cestdc.limits.toml` (tt, ss_hot, ss_cold, ff_cold, ff_hot).
The whole-circuit benches first lock the DLL alone from reset, then start every block as
transistors from the locked biases with `.ic`, with the logic co-simulated in Icarus and one
pixel per photon side by side. The table lists the benches and the CPU time of one run at tt.

| bench | what runs | CPU at tt |
|---|---|---|
| dll_lock | DLL from reset, 50 pF array bias load, 260 cycles | about 20 min |
| buffer_ac | replica buffer, loop broken at its output, four control voltages | 10 s |
| line_delay | lead-in and fine line at the fixture bias | 15 s |
| line_mismatch | the same, one fixed-seed mismatch sample | 10 s a sample |
| front_end | SPAD model, front end and lead-in | 3 s |
| clock_insertion | clock gate on the 5 pF array clock load | 1 s |
| conversion (`make conversion`) | DLL lock (110 cycles), then 13 pixels in one 8-count window | over 60 min, not finished |
| tdc_full (`make tdc_full`) | DLL lock (110 cycles), then 3 pixels in one 64-count window | over 45 min, not finished |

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
