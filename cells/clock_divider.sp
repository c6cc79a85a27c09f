* ------------------------------------------------------------------
* clock_divider.sp   divide-by-two for the replica line clock
* ------------------------------------------------------------------

* Both edges of OUT come from rising CLK edges, so OUT is high for one
* period. The flop is the PFD's static master-slave flop with D taken from
* its own inverted output.
.subckt clock_divider CLK RST OUT VDD VSS

* clock phases
XM1  ckb  CLK  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM2  ckb  CLK  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM3  cki  ckb  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM4  cki  ckb  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

* reset inversion
XM5  rstb RST  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM6  rstb RST  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

* master, transparent while CLK is low, stores a zero while RST is high
XM7  m1   ckb  d    VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM8  m1   cki  d    VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM9  m2   m1   VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM10 m2   rstb VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM11 m2   m1   mx   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM12 mx   rstb VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM13 mf   m2   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM14 mf   m2   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM15 m1   cki  mf   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM16 m1   ckb  mf   VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

* slave, transparent while CLK is high, output cleared while RST is high
* The series PMOS pair is three times the NMOS width, so OUT rises about as
* fast as it falls.
XM17 s1   cki  m2   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM18 s1   ckb  m2   VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM19 qx   s1   VDD  VDD sg13_lv_pmos w=0.90u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
XM20 OUT  RST  qx   VDD sg13_lv_pmos w=0.90u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
XM21 OUT  s1   VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM22 OUT  RST  VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM23 sf   OUT  VDD  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM24 sf   OUT  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM25 s1   ckb  sf   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM26 s1   cki  sf   VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

* toggle
XM27 d    OUT  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM28 d    OUT  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

.ends clock_divider
