* ------------------------------------------------------------------
* pfd.sp   tri-state phase detector of the DLL
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Static master-slave flip-flop, rising edge, asynchronous clear
* ------------------------------------------------------------------
* The master stores a zero through its NAND while R is high, so the slave
* cannot pass a stale one when R falls during a high clock.
.subckt pfd_flop D ckb R RB Q VDD VSS

* clock phases, the inverted clock comes from the input inverter
XM3  cki  ckb  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM4  cki  ckb  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

* master, transparent while CK is low
XM5  m1   ckb  D    VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM6  m1   cki  D    VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM7  m2   m1   VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM8  m2   RB   VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM9  m2   m1   mx   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM10 mx   RB   VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM11 mf   m2   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM12 mf   m2   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM13 m1   cki  mf   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM14 m1   ckb  mf   VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

* slave, transparent while CK is high
XM15 s1   cki  m2   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM16 s1   ckb  m2   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM17 qx   s1   VDD  VDD sg13_lv_pmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM18 Q    R    qx   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM19 Q    s1   VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM20 Q    R    VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM21 sf   Q    VDD  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM22 sf   Q    VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM23 s1   ckb  sf   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM24 s1   cki  sf   VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

.ends pfd_flop

* ------------------------------------------------------------------
* Complementary switch drive with matched delay
* ------------------------------------------------------------------
* OUT goes through two inverters and OUTB through a transmission gate and
* one inverter, so the two edges of a charge-pump switch pair cross together.
.subckt pfd_driver IN OUT OUTB VDD VSS
XM1  inb  IN   VDD  VDD sg13_lv_pmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM2  inb  IN   VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM3  OUT  inb  VDD  VDD sg13_lv_pmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM4  OUT  inb  VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM5  inp  VDD  IN   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM6  inp  VSS  IN   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM7  OUTB inp  VDD  VDD sg13_lv_pmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM8  OUTB inp  VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends pfd_driver

* ------------------------------------------------------------------
* Phase detector
* ------------------------------------------------------------------
.subckt pfd REF FB RST UP UPB DN DNB VDD VSS

* reset inversion
XM1  rstb RST  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM2  rstb RST  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

* input inverters, the only load on the two taps
XM13 refb REF  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM14 refb REF  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM15 fbb  FB   VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM16 fbb  FB   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

* phase flops
XUP  en   refb clr  clrb upq  VDD VSS pfd_flop
XDN  VDD  fbb  clr  clrb dnq  VDD VSS pfd_flop

* The first DN after reset sets EN, and EN reaches the REF flop only through
* its D input, so REF edges before the first FB edge are ignored and no gate
* ever cuts into a REF pulse. NOR latch, set by dnq, cleared by RST.
XM17 en   enb  ex   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM18 ex   RST  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM19 en   enb  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM20 en   RST  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM21 enb  en   sx   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM22 sx   dnq  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM23 enb  en   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM24 enb  dnq  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

* clear when both are set, or in reset
XM3  nb   upq  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM4  nb   dnq  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM5  nb   upq  nx   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM6  nx   dnq  VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM7  clr  nb   VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM8  clr  rstb VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM9  clr  nb   cx   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM10 cx   rstb VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM11 clrb clr  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM12 clrb clr  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

* switch drive
XDUP upq  UP   UPB  VDD VSS pfd_driver
XDDN dnq  DN   DNB  VDD VSS pfd_driver

.ends pfd
