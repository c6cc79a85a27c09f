* burst_coupling: array bias disturbance from every pixel converting in the same period

* ------------------------------------------------------------------
* burst_coupling.sp   array biases under a burst of conversions
* ------------------------------------------------------------------

.include $ROOT/benches/models/design_params.sp
.include $ROOT/cells/bias_mirror.sp
.include $ROOT/cells/array_bias.sp

.param vctrl  = 0.6

* constants of the lock search
.csparam half   = {vdd/2}
.csparam vsup   = {vdd}
.csparam period = 2n

* ------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------
VDD   vdd   0 {vdd}
VDDL  vddl  0 {vdd}

IREF  vdd   iref 5u
VC    vc    0 {vctrl}
XBM   vc iref pbias vbnr vbpr vbn vbp vdd 0 bias_mirror

* ------------------------------------------------------------------
* Array
* ------------------------------------------------------------------
* One pixel draws its bias currents through VMN and VMP, and the
* current-controlled sources draw the same current again for each of the
* other pixels. Every pixel's line and bias feed is then loaded, switched
* and leaking like the simulated one, so no separate gate load is placed. The array is taken as
* one node because a burst that reaches every pixel moves every part of a
* bias wire alike, and the wire resistance then carries no current.
VMN   vbn   pbn   0
VMP   vbp   pbp   0
FBN   vbn   0     VMN {pixels - 1}
FBP   vbp   0     VMP {pixels - 1}
CWN   vbn   0     {bias_wire}
CWP   vbp   vdd   {bias_wire}

VPSRC psrc  0 PULSE(0 {vdd} 1n 50p 50p 7n 20n)
RPSRC psrc  pdrv 50
XPD1P pdrvb pdrv  vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPD1N pdrvb pdrv  0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XPD2P phit  pdrvb vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPD2N phit  pdrvb 0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

XPIX  phit ptref ptfb p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 0 pln plp vdd 0 fine_line
CPREF ptref 0 2f
CPFB  ptfb  0 2f

* bias feed of the line, as in pixel.sp
XRBN  pbn   pln   0   rhigh w=0.5u l=370u
XRBP  pbp   plp   0   rhigh w=0.5u l=370u
XCB   pln   plp   cap_cmim w=26u l=26u

* ------------------------------------------------------------------
* Current probes
* ------------------------------------------------------------------
* one starving device of each kind in saturation, gate on the array node
EQN   gqn   0   vbn  0   1
EQP   gqp   0   vbp  0   1
VQN   dqn   0   {vdd/2}
VQP   dqp   0   {vdd/2}
XQN   dqn   gqn 0   0   sg13_lv_nmos w=3.2u l=0.18u ng=2 mm_ok=0
XQP   dqp   gqp vdd vdd sg13_lv_pmos w=4.0u l=0.15u ng=2 mm_ok=0

* ------------------------------------------------------------------
* Replica line on the replica legs
* ------------------------------------------------------------------
VSRC  src   0 PULSE(0 {vdd} 1n 50p 50p 7n 20n)
RSRC  src   drv 50
XMD1P drvb  drv  vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMD1N drvb  drv  0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMD2P hit   drvb vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMD2N hit   drvb 0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

XLINE hit tref tfb q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 0 vbnr vbpr vddl 0 fine_line
CWREF tref  0 2f
CWFB  tfb   0 2f

.control
set num_threads=1
save v(xline.x0) v(xline.x16) v(xpix.x0) v(xpix.x16) v(vbn) v(vbp) i(vmn) i(vmp) i(vqn) i(vqp)

* Vectors that outlive a run are made here, in the constant plot, because
* a vector first made after a run is lost with that run's plot.
let vlow       = 0
let vhigh      = vsup
let speed      = 0
let speed_last = 0
let speed_prev = 0
let vlast      = 0
let vprev      = 0
let vtry       = 0
let step       = 0
let t0         = 0
let t16        = 0
let line_charge_n_fc = 0
let line_charge_p_fc = 0
let line_net_n_fc    = 0
let line_net_p_fc    = 0
let alone_delay      = 0

* ------------------------------------------------------------------
* Lock point, one period for the replica's sixteen stages
* ------------------------------------------------------------------
* Secant steps on the replica's speed, as in line_delay. A failed measure
* keeps its last value, so every crossing has a sentinel.
let vtry = 0.3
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

* ------------------------------------------------------------------
* One line alone, its charge on each bias
* ------------------------------------------------------------------
* One photon edge at 1 ns and the line's return at 8 ns. Alone on the array
* node the line barely moves it, so the current through VMN and VMP is the
* charge that its starving gates put on the biases (positive onto the node).
alterparam pixels = 1
reset
tran 20p 15n
let pix0 = -1
let pix16 = -1
meas tran pix0 when v(xpix.x0)=$&half td=0.5n cross=1
meas tran pix16 when v(xpix.x16)=$&half td=0.5n cross=1
if pix0 < 0 or pix16 < pix0
  echo "error: the pixel line did not convert alone"
  quit 1
end
let alone_delay = (pix16 - pix0)/16
let charge_n = integ(i(vmn))
let charge_p = integ(i(vmp))
meas tran qn_start find charge_n at=0.9n
meas tran qp_start find charge_p at=0.9n
let line_n = (qn_start - charge_n)*1e15
let line_p = (qp_start - charge_p)*1e15
meas tran qn_max max line_n from=0.9n to=15n
meas tran qn_min min line_n from=0.9n to=15n
meas tran qp_max max line_p from=0.9n to=15n
meas tran qp_min min line_p from=0.9n to=15n
meas tran qn_photon find line_n at=7.9n
meas tran qp_photon find line_p at=7.9n
let line_charge_n_fc = qn_max
if abs(qn_min) > abs(qn_max)
  let line_charge_n_fc = qn_min
end
let line_charge_p_fc = qp_max
if abs(qp_min) > abs(qp_max)
  let line_charge_p_fc = qp_min
end
let line_net_n_fc = qn_photon
let line_net_p_fc = qp_photon

* ------------------------------------------------------------------
* Burst, every pixel converting at the same instant
* ------------------------------------------------------------------
alterparam pixels = 1024
reset
tran 20p 15n

let pix0 = -1
let pix16 = -1
meas tran pix0 when v(xpix.x0)=$&half td=0.5n cross=1
meas tran pix16 when v(xpix.x16)=$&half td=0.5n cross=1
if pix0 < 0 or pix16 < pix0
  echo "error: the pixel line did not convert in the burst"
  quit 1
end

meas tran in_ref find i(vqn) at=0.9n
meas tran ip_ref find i(vqp) at=0.9n
meas tran vbn_ref find v(vbn) at=0.9n
meas tran vbp_ref find v(vbp) at=0.9n
let shift_n = 100*(i(vqn)/in_ref - 1)
let shift_p = 100*(i(vqp)/ip_ref - 1)
let move_n = (v(vbn) - vbn_ref)*1e3
let move_p = (v(vbp) - vbp_ref)*1e3
meas tran sn_max max shift_n from=0.9n to=15n
meas tran sn_min min shift_n from=0.9n to=15n
meas tran sp_max max shift_p from=0.9n to=15n
meas tran sp_min min shift_p from=0.9n to=15n
meas tran mn_max max move_n from=0.9n to=15n
meas tran mn_min min move_n from=0.9n to=15n
meas tran mp_max max move_p from=0.9n to=15n
meas tran mp_min min move_p from=0.9n to=15n
meas tran sn_end find shift_n at=14.9n
meas tran sp_end find shift_p at=14.9n

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
* Each peak keeps its sign, the one of larger magnitude.
let vbn_peak_mv = mn_max
if abs(mn_min) > abs(mn_max)
  let vbn_peak_mv = mn_min
end
let vbp_peak_mv = mp_max
if abs(mp_min) > abs(mp_max)
  let vbp_peak_mv = mp_min
end
let current_n_pct = sn_max
if abs(sn_min) > abs(sn_max)
  let current_n_pct = sn_min
end
let current_p_pct = sp_max
if abs(sp_min) > abs(sp_max)
  let current_p_pct = sp_min
end
let burst_current_pct = abs(current_n_pct)
if abs(current_p_pct) > burst_current_pct
  let burst_current_pct = abs(current_p_pct)
end
let burst_delay = (pix16 - pix0)/16
let stage_delay_ps = alone_delay*1e12
let burst_delay_pct = 100*(burst_delay/alone_delay - 1)
let vctrl_v = vtry
echo "burst_current_pct = $&burst_current_pct"
echo "current_n_pct = $&current_n_pct"
echo "current_p_pct = $&current_p_pct"
echo "vbn_peak_mv = $&vbn_peak_mv"
echo "vbp_peak_mv = $&vbp_peak_mv"
echo "line_charge_n_fc = $&line_charge_n_fc"
echo "line_charge_p_fc = $&line_charge_p_fc"
echo "line_net_n_fc = $&line_net_n_fc"
echo "line_net_p_fc = $&line_net_p_fc"
echo "current_n_end_pct = $&sn_end"
echo "current_p_end_pct = $&sp_end"
echo "stage_delay_ps = $&stage_delay_ps"
echo "burst_delay_pct = $&burst_delay_pct"
echo "vctrl_v = $&vctrl_v"
quit
.endc

.end
