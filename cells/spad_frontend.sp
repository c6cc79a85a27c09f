* ------------------------------------------------------------------
* spad_frontend.sp   passive quench and sense inverter
* ------------------------------------------------------------------

.subckt spad_frontend SPAD VQ HIT VDD VSS

* quench, long and narrow: its current stays far below the SPAD latching
* current at every corner, and VQ trims the recharge time
XMQ  SPAD VQ   VDD VDD sg13_lv_pmos w=0.15u l=2.00u as=0.044p ad=0.044p ps=0.88u pd=0.88u

* sense inverter: wide PMOS for a fast HIT edge on an avalanche, long NMOS to
* limit the crowbar current while the cathode recharges slowly
XMP  HIT  SPAD VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMN  HIT  SPAD VSS VSS sg13_lv_nmos w=0.15u l=1.00u as=0.044p ad=0.044p ps=0.88u pd=0.88u

.ends spad_frontend
