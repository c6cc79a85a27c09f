* line_range: replica line delay over the control range, lock point and gain

* ------------------------------------------------------------------
* line_range.sp   line delay over the control range
* ------------------------------------------------------------------

.param vctrl = 0

* constants of the control loop
* icp and cloop are the charge pump's current and the loop capacitor
.csparam half   = {vdd/2}
.csparam vsup   = {vdd}
.csparam period = 2n
.csparam icp    = 10u
.csparam cloop  = 1.0p

* ------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------
VDD   vdd   0 {vdd}
VDDL  vddl  0 {vdd}

IREF  vdd   iref 5u
VC    vc    0 {vctrl}
XBM   vc iref pbias vbnr vbpr vbn vbp vdd 0 bias_mirror

* array bias lines, held apart from the replica legs
CBN   vbn   0   50p
CBP   vbp   vdd 50p

* ------------------------------------------------------------------
* Replica line
* ------------------------------------------------------------------
* clock driver as in the DLL, one rising edge
VSRC  src   0 PULSE(0 {vdd} 1n 50p 50p 11n 30n)
RSRC  src   clk 50
XMD1P clkb  clk  vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMD1N clkb  clk  0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMD2P lin   clkb vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMD2N lin   clkb 0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

XLINE lin ref fb q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 0 vbnr vbpr vddl 0 fine_line

* PFD clock inputs on the two taps
CWREF ref   0 2f
CWFB  fb    0 2f

.save v(xline.x0) v(xline.x16) v(vbnr) v(vbpr)

.control
set num_threads=1

* Vectors that outlive a run are made here, in the constant plot, because
* a vector first made after a run is lost with that run's plot.
let vtry     = 0
let vlow     = 0
let vhigh    = vsup
let delay    = 0
let slow     = 0
let fast     = 0
let vbn_top  = 0
let vbp_top  = 0
let headroom = 0
let lock     = 0
let slower   = 0
let faster   = 0
let kd       = 0
let kd_ns    = 0
let gain     = 0
let margin   = 0
let step     = 0
let t0       = 0
let t16      = 0

* Every delay is checked by a sentinel, because a failed measure keeps its
* last value. A line that never reaches stage 16 counts as 12 ns.
* slow end, VCTRL on VSS
let vtry = 0
alterparam vctrl = $&vtry
reset
tran 20p 12n
let t0 = -1
let t16 = -1
meas tran t0 when v(xline.x0)=$&half td=0.5n fall=1
meas tran t16 when v(xline.x16)=$&half td=0.5n fall=1
if t0 > 0 and t16 > t0
  let slow = (t16 - t0)/period
else
  let slow = 12n/period
end

* fast end, VCTRL on VDD as the reset forces it
let vtry = vsup
alterparam vctrl = $&vtry
reset
tran 20p 12n
let t0 = -1
let t16 = -1
meas tran t0 when v(xline.x0)=$&half td=0.5n fall=1
meas tran t16 when v(xline.x16)=$&half td=0.5n fall=1
meas tran vbn_top find v(vbnr) at=0.9n
meas tran vbp_top find v(vbpr) at=0.9n
if t0 > 0 and t16 > t0
  let fast = (t16 - t0)/period
else
  let fast = 12n/period
end
let headroom = vsup - vbn_top

* lock point, one period for the sixteen stages
let step = 0
while step < 14
  let vtry = (vlow + vhigh)/2
  alterparam vctrl = $&vtry
  reset
  tran 20p 12n
  let t0 = -1
  let t16 = -1
  meas tran t0 when v(xline.x0)=$&half td=0.5n fall=1
  meas tran t16 when v(xline.x16)=$&half td=0.5n fall=1
  if t0 > 0 and t16 > t0
    let delay = t16 - t0
  else
    let delay = 12n
  end
  if delay > period
    let vlow = vtry
  else
    let vhigh = vtry
  end
  let step = step + 1
end
let lock = (vlow + vhigh)/2

* control gain, 20 mV either side of the lock point
let vtry = lock - 0.02
alterparam vctrl = $&vtry
reset
tran 20p 12n
let t0 = -1
let t16 = -1
meas tran t0 when v(xline.x0)=$&half td=0.5n fall=1
meas tran t16 when v(xline.x16)=$&half td=0.5n fall=1
let slower = t16 - t0
let vtry = lock + 0.02
alterparam vctrl = $&vtry
reset
tran 20p 12n
let t0 = -1
let t16 = -1
meas tran t0 when v(xline.x0)=$&half td=0.5n fall=1
meas tran t16 when v(xline.x16)=$&half td=0.5n fall=1
let faster = t16 - t0
let kd = (slower - faster)/0.04
let gain = icp*kd/cloop
let margin = min(lock, vsup - lock)

echo "line_max_periods = $&slow"
echo "line_min_periods = $&fast"
echo "vbn_headroom_v = $&headroom"
echo "vbp_headroom_v = $&vbp_top"
echo "vctrl_lock_v = $&lock"
echo "vctrl_margin_v = $&margin"
let kd_ns = kd*1e9
echo "kd_ns_per_v = $&kd_ns"
echo "loop_gain = $&gain"
quit
.endc

.end
