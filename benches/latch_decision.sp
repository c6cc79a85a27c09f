* latch_decision: rise-fall decision skew of the sense latch on the line

* ------------------------------------------------------------------
* latch_decision.sp   rise-fall decision skew of the sense latch
* ------------------------------------------------------------------


* search variables, set by the control loop
.param vctrl = 0.6
.param tstra = 10n
.param tstrb = 10n

* constants of the control loop
.csparam half   = {vdd/2}
.csparam vsup   = {vdd}
.csparam target = 125p

* ------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------
VDD   vdd   0 {vdd}
VDDL  vddl  0 {vdd}

* bias mirror with a held control voltage
IREF  vdd   iref 5u
VC    vc    0 {vctrl}
XBM   vc iref pbias vbnr vbpr vbn vbp vdd 0 bias_mirror

* rest of the array on the bias lines
CBN   vbn   0   45p
CBP   vbp   vdd 45p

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

* The two latches under test get one strobe each, so that both searches
* share every run. The other latches stay open as in a waiting pixel.
XLEAD hit x0 t0 qlead 0 vbn vbp vddl 0 line_cell
XCELL1 x0  x1 t1 q1 0    vbn vbp vddl 0 line_cell
XCELL2 x1  x2 t2 q2 0    vbn vbp vddl 0 line_cell
XCELL3 x2  x3 t3 q3 stra vbn vbp vddl 0 line_cell
XCELL4 x3  x4 t4 q4 strb vbn vbp vddl 0 line_cell
XCELL5 x4  x5 t5 q5 0    vbn vbp vddl 0 line_cell
XCELL6 x5  x6 t6 q6 0    vbn vbp vddl 0 line_cell

* capture register input and wire on each output, as in the pixel
CWQ1   q1  0 1f
CWQ2   q2  0 1f
CWQ3   q3  0 1f
CWQ4   q4  0 1f
CWQ5   q5  0 1f
CWQ6   q6  0 1f

* ------------------------------------------------------------------
* Strobes
* ------------------------------------------------------------------
* Each driver copies the strobe gate's output stage, and its load stands
* for the other latch clock gates and the wire of the pixel's STROBE.
VSA   srca  0 PULSE(0 {vdd} {tstra} 50p 50p 20n 40n)
RSA   srca  sa 50
XMA1P sab   sa   vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMA1N sab   sa   0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMA2P stra  sab  vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMA2N stra  sab  0   0   sg13_lv_nmos w=2.00u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
CSTRA stra  0 28f

VSB   srcb  0 PULSE(0 {vdd} {tstrb} 50p 50p 20n 40n)
RSB   srcb  sb 50
XMB1P sbb   sb   vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMB1N sbb   sb   0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMB2P strb  sbb  vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMB2N strb  sbb  0   0   sg13_lv_nmos w=2.00u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
CSTRB strb  0 28f

* ------------------------------------------------------------------
* Input capacitance probe
* ------------------------------------------------------------------
* open latch on a slow ramp, charge over swing in each direction
VCIN  cin   0 PWL(0 0 0.3n 0 0.5n {vdd} 0.9n {vdd} 1.1n 0)
XPROBE cin 0 qprobe vdd 0 sense_latch

.tran 20p 5n

.control
set num_threads=1
save v(x1) v(x3) v(x4) v(x5) v(stra) v(strb) v(q3) v(q4) i(vcin)

* Vectors that outlive a run are made here, in the constant plot, because
* a vector first made after a run is lost with that run's plot.
let vlow           = 0.3
let vhigh          = vsup
let vtry           = vhigh
let delay          = 0
let step           = 0
let vctrl_v        = 0
let stage_delay_ps = 0
let input_cap_ff   = 0
let tr             = 0
let tf             = 0
let alo            = 0
let ahi            = 0
let blo            = 0
let bhi            = 0
let atry           = 0
let btry           = 0
let tstop          = 0
let alo_cross      = 0
let ahi_cross      = 0
let blo_cross      = 0
let bhi_cross      = 0
let alo_node       = 0
let ahi_node       = 0
let blo_node       = 0
let bhi_node       = 0
let bad            = 0

* ------------------------------------------------------------------
* Control voltage for one target stage delay
* ------------------------------------------------------------------
* Every measure is checked by a sentinel, because a failed one keeps its
* last value. A line too slow to reach x5 counts as slower than the target.
while step < 14
  alterparam vctrl = $&vtry
  reset
  tran 20p 5n
  let ta = -1
  let tb = -1
  meas tran ta when v(x1)=$&half rise=1 td=0.5n
  meas tran tb when v(x5)=$&half rise=1 td=0.5n
  if ta > 0 and tb > ta
    let delay = (tb - ta)/4
  else
    let delay = 1
  end
  if step = 0 and delay > target
    echo "note: no control voltage reaches the target delay"
    break
  end
  if abs(delay - target) < 0.3p
    break
  end
  if step > 0
    if delay > target
      let vlow = vtry
    else
      let vhigh = vtry
    end
  end
  let vtry = (vlow + vhigh)/2
  let step = step + 1
end
let vctrl_v = vtry
let stage_delay_ps = delay*1e12

* capacitance of the open latch input
let qrise = 0
let qfall = 0
meas tran qrise integ i(vcin) from=0.2n to=0.8n
meas tran qfall integ i(vcin) from=0.8n to=1.4n
let input_cap_ff = max(-qrise, qfall)/vsup*1e15

* line crossings with both latches open
let ra = -1
let fa = -1
meas tran ra when v(x3)=$&half rise=1 td=0.5n
meas tran fa when v(x4)=$&half fall=1 td=0.5n
let tr = ra
let tf = fa

* ------------------------------------------------------------------
* Strobe time of each decision
* ------------------------------------------------------------------
* lo keeps the old level of Q and hi takes the new one. The bounds are
* source delays, and the strobe crossing itself is measured in every run.
let alo  = tr - 400p
let ahi  = tr + 300p
let blo  = tf - 400p
let bhi  = tf + 300p
let step = 0
while step < 14
  if step = 0
    let atry = alo
    let btry = blo
  end
  if step = 1
    let atry = ahi
    let btry = bhi
  end
  if step > 1
    let atry = (alo + ahi)/2
    let btry = (blo + bhi)/2
  end
  let tstop = max(atry, btry) + 1.2n
  alterparam tstra = $&atry
  alterparam tstrb = $&btry
  reset
  tran 20p $&tstop
  let sa = -1
  let sb = -1
  let na = -1
  let nb = -1
  meas tran sa when v(stra)=$&half rise=1
  meas tran sb when v(strb)=$&half rise=1
  meas tran na when v(x3)=$&half rise=1 td=0.5n
  meas tran nb when v(x4)=$&half fall=1 td=0.5n
  if sa < 0 or sb < 0 or na < 0 or nb < 0
    echo "error: a crossing was not found"
    let bad = 1
    break
  end
  let last = length(v(q3)) - 1
  let qa = v(q3)[last]
  let qb = v(q4)[last]

  * rising node: new level high; falling node: new level low
  if step = 0 and (qa > half or qb < half)
    echo "error: the early strobe bound does not hold the old level"
    let bad = 1
  end
  if step = 1 and (qa < half or qb > half)
    echo "error: the late strobe bound does not take the new level"
    let bad = 1
  end
  if bad > 0
    break
  end

  if qa > half
    let ahi = atry
    let ahi_cross = sa
    let ahi_node = na
  else
    let alo = atry
    let alo_cross = sa
    let alo_node = na
  end
  if qb < half
    let bhi = btry
    let bhi_cross = sb
    let bhi_node = nb
  else
    let blo = btry
    let blo_cross = sb
    let blo_node = nb
  end
  let step = step + 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
if bad = 0
  let rise_offset_ps = ((alo_cross + ahi_cross) - (alo_node + ahi_node))/2*1e12
  let fall_offset_ps = ((blo_cross + bhi_cross) - (blo_node + bhi_node))/2*1e12
  let rise_fall_ps   = rise_offset_ps - fall_offset_ps
  let search_ps      = max(ahi - alo, bhi - blo)*1e12
  print rise_fall_ps rise_offset_ps fall_offset_ps
  print stage_delay_ps vctrl_v input_cap_ff search_ps
end
quit
.endc

.end
