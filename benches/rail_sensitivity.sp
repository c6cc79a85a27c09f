* rail_sensitivity: pixel stage delay and starving current against the pixel's rail offset, and the pixel line against the running replica

* ------------------------------------------------------------------
* rail_sensitivity.sp   pixel line against its own rail offset
* ------------------------------------------------------------------

.include $ROOT/benches/models/design_params.sp
.include $ROOT/cells/bias_mirror.sp
.include $ROOT/cells/array_bias.sp

.param vctrl = 0.6
.param dvss  = 0
.param dvdd  = 0

* The pixel's feed takes the array biases (ra small) or the two sources
* VFN and VFP (rb small), which the last run sets to the running replica's
* mean leg voltages.
.param ra    = 1m
.param rb    = 1e12
.param vfn   = 0.5
.param vfp   = 0.6

* constants of the lock search and the rail step
.csparam half   = {vdd/2}
.csparam vsup   = {vdd}
.csparam period = 2n
.csparam vstep  = 2m

* ------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------
* The pixel's rails sit dvss above the legs' ground and dvdd below their
* supply.
VDD   vdd   0 {vdd}
VDDL  vddl  0 {vdd}
VDDP  vddp  0 {vdd - dvdd}
VSSP  vssp  0 {dvss}

IREF  vdd   iref 5u
VC    vc    0 {vctrl}
XBM   vc iref pbias vbnr vbpr vbn vbp vdd 0 bias_mirror

* ------------------------------------------------------------------
* Array load
* ------------------------------------------------------------------
* The 20,480 starving gates of each kind as in array_bias_mismatch, their
* channels on the pixel rails, and the 1024 pixels' bias capacitors as one,
* all behind the pixels' bias feeds in parallel, and the row wires of
* design_params.sp.
XRAN  vbn   van vssp rhigh w=0.5u l=370u m=1024
XRAP  vbp   vap vssp rhigh w=0.5u l=370u m=1024
XAN   vssp  van vssp vssp sg13_lv_nmos w=65536u l=0.18u ng=40960
XAP   vddp  vap vddp vddp sg13_lv_pmos w=81920u l=0.15u ng=40960
XAC   van   vap cap_cmim w=832u l=832u
CWN   vbn   0   {bias_wire}
CWP   vbp   vdd {bias_wire}

* ------------------------------------------------------------------
* Current probes
* ------------------------------------------------------------------
* One starving device of each kind in saturation on the array bias, one
* with its source on the pixel rail and one on the legs' rail. The
* controlled sources keep the probes' gates off the array nodes.
EQN   gqn   0   vbn  0   1
EQP   gqp   0   vbp  0   1
VQN1  dqn1  vssp {vdd/2}
VQN2  dqn2  0    {vdd/2}
VQP1  vddp  dqp1 {vdd/2}
VQP2  vdd   dqp2 {vdd/2}
XQN1  dqn1  gqn vssp vssp sg13_lv_nmos w=3.2u l=0.18u ng=2 mm_ok=0
XQN2  dqn2  gqn 0    0    sg13_lv_nmos w=3.2u l=0.18u ng=2 mm_ok=0
XQP1  dqp1  gqp vddp vddp sg13_lv_pmos w=4.0u l=0.15u ng=2 mm_ok=0
XQP2  dqp2  gqp vdd  vdd  sg13_lv_pmos w=4.0u l=0.15u ng=2 mm_ok=0

* ------------------------------------------------------------------
* Replica line on the replica legs
* ------------------------------------------------------------------
* It runs as in the DLL, at half the clock rate, so one of its edges is
* always in flight and its legs carry the mean that the servos copy.
VSRC  src   0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
RSRC  src   drv 50
XMD1P drvb  drv  vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMD1N drvb  drv  0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMD2P hit   drvb vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMD2N hit   drvb 0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

XLINE hit tref tfb q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 0 vbnr vbpr vddl 0 fine_line
CWREF tref  0 2f
CWFB  tfb   0 2f

* ------------------------------------------------------------------
* Pixel line on the array legs and the pixel rails
* ------------------------------------------------------------------
VPSRC psrc  vssp PULSE(0 {vdd} 1n 50p 50p 7n 20n)
RPSRC psrc  pdrv 50
XPD1P pdrvb pdrv  vddp vddp sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPD1N pdrvb pdrv  vssp vssp sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XPD2P phit  pdrvb vddp vddp sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPD2N phit  pdrvb vssp vssp sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

XPIX  phit ptref ptfb p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 vssp pln plp vddp vssp fine_line
CPREF ptref vssp 2f
CPFB  ptfb  vssp 2f

* bias feed of the line, as in pixel.sp, from the array or the sources
RFNA  vbn   pfn   {ra}
RFPA  vbp   pfp   {ra}
VFN   vfns  0     {vfn}
VFP   vfps  0     {vfp}
RFNB  vfns  pfn   {rb}
RFPB  vfps  pfp   {rb}
XRBN  pfn   pln   vssp rhigh w=0.5u l=370u
XRBP  pfp   plp   vssp rhigh w=0.5u l=370u
XCB   pln   plp   cap_cmim w=26u l=26u

.control
set num_threads=1
save v(xline.x0) v(xline.x16) v(xpix.x0) v(xpix.x16) v(vbnr) v(vbpr) i(vqn1) i(vqn2) i(vqp1) i(vqp2)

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
let bad        = 0
let setting    = 0
let delay      = 0
let ratio_n    = 0
let ratio_p    = 0
let dn         = 0
let dp         = 0
let del0 = 0
let del1 = 0
let del2 = 0
let del3 = 0
let del4 = 0
let rn0 = 0
let rn1 = 0
let rn2 = 0
let rp0 = 0
let rp3 = 0
let rp4 = 0
let replica_delay = 0
let ra0  = 0
let ra1  = 0
let rb0  = 0
let rb1  = 0
let vbnr_mean = 0
let vbpr_mean = 0
let del5 = 0
let arrived = 0
let rf0 = 0
let rf1 = 0
let replica_first = 0

* ------------------------------------------------------------------
* Lock point, one period for the running replica's sixteen stages
* ------------------------------------------------------------------
* Secant steps on the replica's speed, as in line_delay. The fourth and
* fifth launches (7 and 9 ns, one of each polarity) are timed, after three
* launches that bring the legs to their running state; edges leave the
* line in the order they enter it, so the k-th crossings of X0 and X16
* belong to one edge. A failed measure keeps its last value, so every
* crossing has a sentinel.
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
  tran 20p 13n
  let ra0 = -1
  let ra1 = -1
  let rb0 = -1
  let rb1 = -1
  meas tran ra0 when v(xline.x0)=$&half td=0.5n cross=4
  meas tran ra1 when v(xline.x16)=$&half td=0.5n cross=4
  meas tran rb0 when v(xline.x0)=$&half td=0.5n cross=5
  meas tran rb1 when v(xline.x16)=$&half td=0.5n cross=5
  if ra0 > 0 and ra1 > ra0 and rb0 > 0 and rb1 > rb0
    let replica_delay = (ra1 - ra0 + rb1 - rb0)/32
    let speed = 1/(16*replica_delay) - 1/period
    let arrived = 1
  else
    let speed = -1/period
    let arrived = 0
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
if arrived = 0
  echo "error: the running replica's fifth edge did not arrive"
  quit 1
end

* From the last search run, which ran at this control voltage: the mean
* leg voltages over one replica cycle, and the first launch, which starts
* from the legs' DC bias as a pixel line starts from the array's.
meas tran legn avg v(vbnr) from=9n to=13n
meas tran legp avg v(vbpr) from=9n to=13n
let vbnr_mean = legn
let vbpr_mean = legp
let rf0 = -1
let rf1 = -1
meas tran rf0 when v(xline.x0)=$&half td=0.5n cross=1
meas tran rf1 when v(xline.x16)=$&half td=0.5n cross=1
if rf0 < 0 or rf1 < rf0
  echo "error: the replica's first edge did not arrive"
  quit 1
end
let replica_first = (rf1 - rf0)/16

* ------------------------------------------------------------------
* Pixel line at five rail settings
* ------------------------------------------------------------------
* 0 nominal, 1 and 2 pixel ground raised and lowered, 3 and 4 pixel supply
* lowered and raised. Each run starts from its own operating point, so the
* servos hold the array biases against the shifted rails.
while setting < 5
  let dn = 0
  let dp = 0
  if setting = 1
    let dn = vstep
  end
  if setting = 2
    let dn = -vstep
  end
  if setting = 3
    let dp = vstep
  end
  if setting = 4
    let dp = -vstep
  end
  alterparam dvss = $&dn
  alterparam dvdd = $&dp
  reset
  tran 20p 4.5n
  let t0 = -1
  let t16 = -1
  meas tran t0 when v(xpix.x0)=$&half td=0.5n cross=1
  meas tran t16 when v(xpix.x16)=$&half td=0.5n cross=1
  if t0 < 0 or t16 < t0
    let bad = 1
  end
  let delay = (t16 - t0)/16
  let ratio_n = i(vqn1)[0]/i(vqn2)[0]
  let ratio_p = i(vqp1)[0]/i(vqp2)[0]
  if setting = 0
    let del0 = delay
    let rn0 = ratio_n
    let rp0 = ratio_p
  end
  if setting = 1
    let del1 = delay
    let rn1 = ratio_n
  end
  if setting = 2
    let del2 = delay
    let rn2 = ratio_n
  end
  if setting = 3
    let del3 = delay
    let rp3 = ratio_p
  end
  if setting = 4
    let del4 = delay
    let rp4 = ratio_p
  end
  let setting = setting + 1
end

* ------------------------------------------------------------------
* Pixel line on the running replica's mean leg voltages
* ------------------------------------------------------------------
* The array servos copy the mean of VBN_R and VBP_R (their 330 kohm inputs
* filter the replica's ripple), so the pixel's feed takes those means here,
* with the pixel rails on the legs' rails.
alterparam dvss = 0
alterparam dvdd = 0
alterparam ra = 1e12
alterparam rb = 1m
alterparam vfn = $&vbnr_mean
alterparam vfp = $&vbpr_mean
reset
tran 20p 4.5n
let t0 = -1
let t16 = -1
meas tran t0 when v(xpix.x0)=$&half td=0.5n cross=1
meas tran t16 when v(xpix.x16)=$&half td=0.5n cross=1
if t0 < 0 or t16 < t0
  let bad = 1
end
let del5 = (t16 - t0)/16

if bad > 0
  echo "error: a pixel line crossing is missing"
  quit 1
end

* ------------------------------------------------------------------
* Figures, % per mV of rail offset
* ------------------------------------------------------------------
* Offsets count positive toward the middle of the supply, which starves the
* pixel, so both rails slow the line and lower its current.
let step_mv = vstep*1e3
let delay_vss_up_pct_mv   = 100*(del1/del0 - 1)/step_mv
let delay_vss_down_pct_mv = -100*(del2/del0 - 1)/step_mv
let delay_vdd_down_pct_mv = 100*(del3/del0 - 1)/step_mv
let delay_vdd_up_pct_mv   = -100*(del4/del0 - 1)/step_mv
let current_n_up_pct_mv   = 100*(rn1/rn0 - 1)/step_mv
let current_n_down_pct_mv = -100*(rn2/rn0 - 1)/step_mv
let current_p_down_pct_mv = 100*(rp3/rp0 - 1)/step_mv
let current_p_up_pct_mv   = -100*(rp4/rp0 - 1)/step_mv
let delay_vss_pct_mv      = 100*(del1 - del2)/del0/(2*step_mv)
let delay_vdd_pct_mv      = 100*(del3 - del4)/del0/(2*step_mv)
let delay_both_pct_mv     = delay_vss_pct_mv + delay_vdd_pct_mv
let stage_delay_ps        = del0*1e12
let pixel_replica_pct     = 100*(del0/replica_first - 1)
let pixel_running_pct     = 100*(del5/replica_delay - 1)
let replica_delay_ps      = replica_delay*1e12
let vctrl_v               = vtry
echo "delay_vss_up_pct_mv = $&delay_vss_up_pct_mv"
echo "delay_vss_down_pct_mv = $&delay_vss_down_pct_mv"
echo "delay_vdd_down_pct_mv = $&delay_vdd_down_pct_mv"
echo "delay_vdd_up_pct_mv = $&delay_vdd_up_pct_mv"
echo "delay_vss_pct_mv = $&delay_vss_pct_mv"
echo "delay_vdd_pct_mv = $&delay_vdd_pct_mv"
echo "delay_both_pct_mv = $&delay_both_pct_mv"
echo "current_n_up_pct_mv = $&current_n_up_pct_mv"
echo "current_n_down_pct_mv = $&current_n_down_pct_mv"
echo "current_p_down_pct_mv = $&current_p_down_pct_mv"
echo "current_p_up_pct_mv = $&current_p_up_pct_mv"
echo "stage_delay_ps = $&stage_delay_ps"
echo "pixel_replica_pct = $&pixel_replica_pct"
echo "pixel_running_pct = $&pixel_running_pct"
echo "replica_delay_ps = $&replica_delay_ps"
echo "vbnr_mean_v = $&vbnr_mean"
echo "vbpr_mean_v = $&vbpr_mean"
echo "vctrl_v = $&vctrl_v"
quit
.endc

.end
