* ------------------------------------------------------------------
* pfd.sp   tri-state phase detector of the DLL
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Static master-slave flip-flop, rising edge, asynchronous clear
* ------------------------------------------------------------------
* The master stores a zero through its NAND while R is high, so the slave
* cannot pass a stale one when R falls during a high clock.
.subckt pfd_flop D ckb R RB Q VDD VSS

* clock phase, the inverted clock comes from the input inverter
XM1  cki  ckb  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM2  cki  ckb  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

* master, transparent while the clock is low
XM3  m1   ckb  D    VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM4  m1   cki  D    VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM5  m2   m1   VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM6  m2   RB   VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM7  m2   m1   mx   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM8  mx   RB   VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM9  mf   m2   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM10 mf   m2   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM11 m1   cki  mf   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM12 m1   ckb  mf   VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

* slave, transparent while the clock is high
XM13 s1   cki  m2   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM14 s1   ckb  m2   VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM15 qx   s1   VDD  VDD sg13_lv_pmos w=0.45u l=0.13u as=0.131p ad=0.131p ps=1.48u pd=1.48u
XM16 Q    R    qx   VDD sg13_lv_pmos w=0.45u l=0.13u as=0.131p ad=0.131p ps=1.48u pd=1.48u
XM17 Q    s1   VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM18 Q    R    VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM19 sf   Q    VDD  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM20 sf   Q    VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM21 s1   ckb  sf   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM22 s1   cki  sf   VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
.ends pfd_flop

* ------------------------------------------------------------------
* Complementary switch drives with matched delay
* ------------------------------------------------------------------
* OUT goes through two inverters and OUTB through a transmission gate and
* one inverter, so the two gates of a pump switch pair move together. The
* output stages are skewed so that the edge turning a switch on is the fast
* one. The pair is then never off at once, so the pump's source node does
* not jump and spill charge onto VCTRL.
.subckt pfd_drive_p IN OUT OUTB VDD VSS
XM1  inb  IN   VDD  VDD sg13_lv_pmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM2  inb  IN   VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM3  inp  VDD  IN   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM4  inp  VSS  IN   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* output stage, fast fall for the PMOS pair
XM5  OUT  inb  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM6  OUT  inb  VSS  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM7  OUTB inp  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM8  OUTB inp  VSS  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
.ends pfd_drive_p

.subckt pfd_drive_n IN OUT OUTB VDD VSS
XM1  inb  IN   VDD  VDD sg13_lv_pmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM2  inb  IN   VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM3  inp  VDD  IN   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM4  inp  VSS  IN   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* output stage, fast rise for the NMOS pair
XM5  OUT  inb  VDD  VDD sg13_lv_pmos w=1.20u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XM6  OUT  inb  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM7  OUTB inp  VDD  VDD sg13_lv_pmos w=1.20u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XM8  OUTB inp  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
.ends pfd_drive_n

* ------------------------------------------------------------------
* Phase detector
* ------------------------------------------------------------------
* Every node of the UP path carries the same load as its twin on the DN
* path, because a picosecond of skew between them is a picosecond of
* static phase error.
.subckt pfd REF FB RST UP UPB DN DNB VDD VSS

* input inverters, each tap loaded alike
XM1  refb REF  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM2  refb REF  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM3  fbb  FB   VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM4  fbb  FB   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

* phase flops
XUP  en   refb clr  clrb upq  VDD VSS pfd_flop
XDN  one  fbb  clr  clrb dnq  VDD VSS pfd_flop

* The first DN after reset sets EN, and EN reaches the REF flop only through
* its D input, so REF edges before the first FB edge are ignored and no gate
* ever cuts into a REF pulse. NOR latch, set by dnq, cleared by RST.
XM5  en   enb  ex   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM6  ex   RST  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM7  en   enb  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM8  en   RST  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM9  enb  en   sx   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM10 sx   dnq  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM11 enb  en   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM12 enb  dnq  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

* EN latch twins. A NOR that never switches loads upq as the latch loads
* dnq, and the DN flop takes its one from a gate like the one driving EN.
XM13 ux   upq  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM14 upx  VDD  ux   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM15 upx  VDD  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM16 upx  upq  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XM17 one  VSS  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM18 one  VSS  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

* reset inversion
XM19 rstb RST  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM20 rstb RST  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

* clear when both flops are set, with two stacks in opposite order so the
* NAND loads upq and dnq alike
XM21 nb   upq  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM22 nb   dnq  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM23 nb   upq  na   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM24 na   dnq  VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM25 nb   dnq  nc   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM26 nc   upq  VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* or while in reset
XM27 clr  nb   VDD  VDD sg13_lv_pmos w=0.45u l=0.13u as=0.131p ad=0.131p ps=1.48u pd=1.48u
XM28 clr  rstb VDD  VDD sg13_lv_pmos w=0.45u l=0.13u as=0.131p ad=0.131p ps=1.48u pd=1.48u
XM29 clr  nb   cx   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM30 cx   rstb VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM31 clrb clr  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM32 clrb clr  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u

* switch drive
XDUP upq  UP   UPB  VDD VSS pfd_drive_p
XDDN dnq  DN   DNB  VDD VSS pfd_drive_n

.ends pfd
