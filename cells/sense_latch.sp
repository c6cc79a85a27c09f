* ------------------------------------------------------------------
* sense_latch.sp   gate-input sense latch of a line stage
* ------------------------------------------------------------------

.subckt sense_latch IN STROBE Q VDD VSS

* strobe inversion
XMSP  STB  STROBE VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* minimum, so that A is pulled down alone for as short a time as possible
XMSN  STB  STROBE VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u

* clocked input inverter, open while STROBE is low
* The line node sees two gates and nothing else, about 1.2 fF. The input
* devices sit at the rails so the strobe edge kicks their inner nodes and not
* the line. In the drawn cell A carries 2.6 fF of wiring, 0.7 fF of it to
* STB, so STB falling pulls A down and a rising line node is read early.
* The long input NMOS and the long Q PMOS move the decision back, and a
* short STB delay shortens the time in which only the NMOS half is open.
* input PMOS 3:1 over the NMOS, threshold above the stage's
XMIP  IP   IN     VDD  VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* wide, so that the PMOS half of the input is set by the input device
XMCP  A    STROBE IP   VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMCN  A    STB    IN_N VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
* long, slows the pull-down of A and raises the input threshold
XMIN  IN_N IN     VSS  VSS sg13_lv_nmos w=0.15u l=0.17u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u

* regenerative pair, closed while STROBE is high
* Q inverter with a low trip point, its PMOS long and its NMOS wide
XMQP  Q    A      VDD  VDD sg13_lv_pmos w=0.15u l=0.14u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
XMQN  Q    A      VSS  VSS sg13_lv_nmos w=0.38u l=0.13u as=0.1292p ad=0.1292p ps=1.44u pd=1.44u
XMFP  FP   Q      VDD  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
XMFCP A    STB    FP   VDD sg13_lv_pmos w=0.15u l=0.13u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
XMFCN A    STROBE FN   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
XMFN  FN   Q      VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u

.ends sense_latch
