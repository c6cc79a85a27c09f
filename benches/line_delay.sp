* line_delay: stage delays, spread and charge of the fine line at its lock point

* ------------------------------------------------------------------
* line_delay.sp   stage delays of the fine line at its lock point
* ------------------------------------------------------------------

.include $ROOT/cells/bias_mirror.sp
.include $ROOT/cells/array_bias.sp

.param vctrl = 0.6

* constants of the control loop
.csparam half   = {vdd/2}
.csparam vsup   = {vdd}
.csparam period = 2n

* ------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------
VDD   vdd   0 {vdd}
VDDL  vddl  0 {vdd}

* The line under test sits on the replica legs and its own sixteen stages
* are locked to one period, as the DLL locks the replica.
IREF  vdd   iref 5u
VC    vc    0 {vctrl}
XBM   vc iref pbias vbnr vbpr vbn vbp vdd 0 bias_mirror
CBN   vbn   0   50p
CBP   vbp   vdd 50p

* ------------------------------------------------------------------
* Line
* ------------------------------------------------------------------
* hit driver, 50 ohm source and two inverters
VSRC  src   0 PULSE(0 {vdd} 1n 50p 50p 7n 20n)
RSRC  src   drv 50
XMD1P drvb  drv  vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMD1N drvb  drv  0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMD2P hit   drvb vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMD2N hit   drvb 0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* lead-in and fine line, latches open
XLINE hit tref tfb q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 0 vbnr vbpr vddl 0 fine_line

* PFD clock inputs on the two taps
CWREF tref  0 2f
CWFB  tfb   0 2f

.control
set num_threads=1
save v(xline.x0) v(xline.x1) v(xline.x2) v(xline.x3) v(xline.x4) v(xline.x5) v(xline.x6) v(xline.x7) v(xline.x8) v(xline.x9) v(xline.x10) v(xline.x11) v(xline.x12) v(xline.x13) v(xline.x14) v(xline.x15) v(xline.x16) v(vbnr) v(vbpr) i(vddl)

* Vectors that outlive a run are made here, in the constant plot, because
* a vector first made after a run is lost with that run's plot.
let vlow     = 0
let vhigh    = vsup
let speed    = 0
let speed_last = 0
let speed_prev = 0
let vlast    = 0
let vprev    = 0
let vtry     = 0
let step     = 0
let delay    = 0
let t0       = 0
let t16      = 0
let tk       = 0
let tprev    = 0
let dk       = 0
let k        = 0
let bad      = 0
let rise_sum = 0
let fall_sum = 0
let sum_sq   = 0
let first    = 0
let last     = 0
let idle     = 0
let q_photon = 0
let q_return = 0
let vbn_lock = 0
let vbp_lock = 0

* ------------------------------------------------------------------
* Lock point, one period for the sixteen stages
* ------------------------------------------------------------------
* Secant steps on the line's speed (1/delay), which is close to linear in
* VCTRL, kept inside the bracket by a bisection where a step leaves it. A
* failed measure keeps its last value, so every crossing has a sentinel,
* and a line that never reaches stage 16 has zero speed.
let vtry = 0.3
let step = 0
while step < 9
  if step = 1
    let vtry = vsup - 0.3
  end
  if step > 1
    let vtry = (vlow + vhigh)/2
    if abs(speed_last - speed_prev) > 1e-3/period
      let vtry = vlast - speed_last*(vlast - vprev)/(speed_last - speed_prev)
    end
    if vtry <= vlow or vtry >= vhigh
      let vtry = (vlow + vhigh)/2
    end
  end
  alterparam vctrl = $&vtry
  reset
  tran 20p 5n
  let t0 = -1
  let t16 = -1
  meas tran t0 when v(xline.x0)=$&half td=0.5n cross=1
  meas tran t16 when v(xline.x16)=$&half td=0.5n cross=1
  if t0 > 0 and t16 > t0
    let speed = 1/(t16 - t0) - 1/period
  else
    let speed = -1/period
  end
  if speed < 0
    let vlow = vtry
  else
    let vhigh = vtry
  end
  let vprev = vlast
  let speed_prev = speed_last
  let vlast = vtry
  let speed_last = speed
  let step = step + 1
end
alterparam vctrl = $&vtry
reset
tran 20p 14.9n

* ------------------------------------------------------------------
* Stage delays at the lock point
* ------------------------------------------------------------------
* Odd stages drive a rising output on the photon edge.
let tprev = -1
meas tran tprev when v(xline.x0)=$&half td=0.5n cross=1
let t0 = tprev
if t0 < 0
  let bad = 1
end
foreach node 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let tk = -1
  meas tran tk when v(xline.x$node)=$&half td=0.5n cross=1
  if tk < tprev
    let bad = 1
  end
  let dk = tk - tprev
  let k = $node
  if k - 2*floor(k/2) > 0.5
    let rise_sum = rise_sum + dk
  else
    let fall_sum = fall_sum + dk
  end
  let sum_sq = sum_sq + dk*dk
  if k = 1
    let first = dk
  end
  if k = 16
    let last = dk
  end
  let tprev = tk
end
let t16 = tprev
let mean = (t16 - t0)/16
let variance = (sum_sq - 16*mean*mean)/15

* charge from the line supply, both edges, leakage removed
meas tran idle avg i(vddl) from=0.2n to=0.9n
meas tran q_photon integ i(vddl) from=0.9n to=7.9n
meas tran q_return integ i(vddl) from=7.9n to=14.9n
meas tran vbn_lock find v(vbnr) at=0.5n
meas tran vbp_lock find v(vbpr) at=0.5n

if bad > 0
  echo "error: a stage crossing is missing at the lock point"
  quit 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
let stage_delay_ps  = mean*1e12
let rise_delay_ps   = rise_sum/8*1e12
let fall_delay_ps   = fall_sum/8*1e12
let rise_fall_pct   = 100*(rise_delay_ps - fall_delay_ps)/stage_delay_ps
let stage_sigma_pct = 100*sqrt(variance)/mean
let first_error_pct = 100*(first/mean - 1)
let last_error_pct  = 100*(last/mean - 1)
let photon_edge_fc  = -(q_photon - idle*7n)*1e15
let return_edge_fc  = -(q_return - idle*7n)*1e15
let edge_charge_fc  = (photon_edge_fc + return_edge_fc)/2
let vctrl_v         = vtry
echo "stage_delay_ps = $&stage_delay_ps"
echo "rise_delay_ps = $&rise_delay_ps"
echo "fall_delay_ps = $&fall_delay_ps"
echo "rise_fall_pct = $&rise_fall_pct"
echo "stage_sigma_pct = $&stage_sigma_pct"
echo "first_error_pct = $&first_error_pct"
echo "last_error_pct = $&last_error_pct"
echo "edge_charge_fc = $&edge_charge_fc"
echo "vctrl_v = $&vctrl_v"
echo "vbn_v = $&vbn_lock"
echo "vbp_v = $&vbp_lock"
quit
.endc

.end
