* ------------------------------------------------------------------
* sense_latch.sp   gate-input sense latch of a line stage
* ------------------------------------------------------------------

.subckt sense_latch IN STROBE Q VDD VSS

* strobe inversion
* The long NMOS makes STB fall late, so the NMOS half of the input closes
* after the PMOS half. That skew and the low trip point of the Q inverter
* together read rising and falling line nodes at one instant at every corner.
XMSP  STB  STROBE VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMSN  STB  STROBE VSS  VSS sg13_lv_nmos w=0.15u l=0.30u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* clocked input inverter, open while STROBE is low
* The line node sees two gates and nothing else, about 1.1 fF. The input
* devices sit at the rails so the strobe edge kicks their inner nodes and not
* the line.
XMIP  IP   IN     VDD  VDD sg13_lv_pmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMCP  A    STROBE IP   VDD sg13_lv_pmos w=0.80u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
XMCN  A    STB    IN_N VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMIN  IN_N IN     VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* regenerative pair, closed while STROBE is high
XMQP  Q    A      VDD  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMQN  Q    A      VSS  VSS sg13_lv_nmos w=0.38u l=0.13u as=0.1102p ad=0.1102p ps=1.34u pd=1.34u
XMFP  FP   Q      VDD  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMFCP A    STB    FP   VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMFCN A    STROBE FN   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMFN  FN   Q      VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

.ends sense_latch
