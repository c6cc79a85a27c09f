* latch_decision: sense latch decision, rising against falling node, on the drawn line

* ------------------------------------------------------------------
* latch_decision.sp   rising against falling decision of the latch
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

* bias mirror with a held control voltage, lines on the replica legs
IREF  vdd   iref 5u
VC    vc    0 {vctrl}
XBM   vc iref pbias vbnr vbpr vbn vbp vdd 0 bias_mirror

* rest of the array on the array legs
CBN   vbn   0   45p
CBP   vbp   vdd 45p

* ------------------------------------------------------------------
* Lines
* ------------------------------------------------------------------
* hit driver, 50 ohm source and two inverters
VSRC  src   0 PULSE(0 {vdd} 1n 50p 50p 7n 20n)
RSRC  src   drv 50
XMD1P drvb  drv  vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMD1N drvb  drv  0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMD2P hit   drvb vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMD2N hit   drvb 0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* Two pixels' lines carry the same edge. Line a is strobed for the rising
* node x3 (read on qa3) and line b for the falling node x4 (read on qb4), so
* both searches share every run.
XLA   hit refa fba qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 qa15 qa16
+     stra vbnr vbpr vddl 0 fine_line
XLB   hit refb fbb qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16
+     strb vbnr vbpr vddl 0 fine_line

* tap loads, one PFD clock input each
CWREFA refa  0 2f
CWFBA  fba   0 2f
CWREFB refb  0 2f
CWFBB  fbb   0 2f

* capture register input and wire on each output, as in the pixel
CWQA1  qa1   0 1f
CWQA2  qa2   0 1f
CWQA3  qa3   0 1f
CWQA4  qa4   0 1f
CWQA5  qa5   0 1f
CWQA6  qa6   0 1f
CWQA7  qa7   0 1f
CWQA8  qa8   0 1f
CWQA9  qa9   0 1f
CWQA10 qa10  0 1f
CWQA11 qa11  0 1f
CWQA12 qa12  0 1f
CWQA13 qa13  0 1f
CWQA14 qa14  0 1f
CWQA15 qa15  0 1f
CWQA16 qa16  0 1f
CWQB1  qb1   0 1f
CWQB2  qb2   0 1f
CWQB3  qb3   0 1f
CWQB4  qb4   0 1f
CWQB5  qb5   0 1f
CWQB6  qb6   0 1f
CWQB7  qb7   0 1f
CWQB8  qb8   0 1f
CWQB9  qb9   0 1f
CWQB10 qb10  0 1f
CWQB11 qb11  0 1f
CWQB12 qb12  0 1f
CWQB13 qb13  0 1f
CWQB14 qb14  0 1f
CWQB15 qb15  0 1f
CWQB16 qb16  0 1f

* ------------------------------------------------------------------
* Strobes
* ------------------------------------------------------------------
* Each driver copies the strobe gate's output stage and drives the sixteen
* latches of its line, plus the wire from the strobe gate.
VSA   srca  0 PULSE(0 {vdd} {tstra} 50p 50p 20n 40n)
RSA   srca  sa 50
XMA1P sab   sa   vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMA1N sab   sa   0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMA2P stra  sab  vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMA2N stra  sab  0   0   sg13_lv_nmos w=2.00u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
CWSTA stra  0 2f

VSB   srcb  0 PULSE(0 {vdd} {tstrb} 50p 50p 20n 40n)
RSB   srcb  sb 50
XMB1P sbb   sb   vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMB1N sbb   sb   0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMB2P strb  sbb  vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMB2N strb  sbb  0   0   sg13_lv_nmos w=2.00u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
CWSTB strb  0 2f

* ------------------------------------------------------------------
* Input capacitance probe
* ------------------------------------------------------------------
* open latch on a slow ramp, charge over swing in each direction
VCIN  cin   0 PWL(0 0 0.3n 0 0.5n {vdd} 0.9n {vdd} 1.1n 0)
XPROBE cin 0 qprobe vdd 0 sense_latch

.tran 20p 5n

.control
set num_threads=1
save v(xla.x1) v(xla.x3) v(xla.x9) v(xla.x11) v(xlb.x4) v(stra) v(strb) v(qa3) v(qb4)
+ i(vddl) i(vcin)

* Vectors that outlive a run are made here, in the constant plot, because
* a vector first made after a run is lost with that run's plot.
let vlow           = 0
let vhigh          = vsup
let vtry           = vsup
let delay          = 0
let step           = 0
let vctrl_v        = 0
let stage_delay_ps = 0
let input_cap_ff   = 0
let cell_charge_fc = 0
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
* The search steps down from the fast end in 0.1 V steps until the line is
* slower than the target, then bisects that bracket. A wide bisection would
* try control voltages so low that the edge never reaches x9 in the run.
let found = 0
while vtry > 0.05
  alterparam vctrl = $&vtry
  reset
  tran 20p 5n
  meas tran ta when v(xla.x1)=$&half rise=1 td=0.5n
  meas tran tb when v(xla.x9)=$&half rise=1 td=0.5n
  let delay = (tb - ta)/8
  if step = 0 and delay > target
    echo "error: no control voltage reaches the target delay"
    let bad = 1
    break
  end
  if delay > target
    let vlow  = vtry
    let found = 1
    break
  end
  let vhigh = vtry
  let vtry  = vtry - 0.1
  let step  = step + 1
end
if found = 0 and bad = 0
  echo "error: no control voltage is slow enough for the target delay"
  let bad = 1
end

let step = 0
while step < 16 and found > 0
  let vtry = (vlow + vhigh)/2
  alterparam vctrl = $&vtry
  reset
  tran 20p 5n
  meas tran ta when v(xla.x1)=$&half rise=1 td=0.5n
  meas tran tb when v(xla.x9)=$&half rise=1 td=0.5n
  let delay = (tb - ta)/8
  if abs(delay - target) < 0.3p
    break
  end
  if delay > target
    let vlow = vtry
  else
    let vhigh = vtry
  end
  let step = step + 1
end
if found > 0 and abs(delay - target) > 1p
  echo "error: the control voltage search did not settle"
  let bad = 1
end
let vctrl_v = vtry
let stage_delay_ps = delay*1e12

* ------------------------------------------------------------------
* Open line at the found control voltage
* ------------------------------------------------------------------
* The last search run may have been at an earlier try, so the line is run
* once more at the value found, with both strobes held off.
alterparam vctrl = $&vctrl_v
reset
tran 20p 5n

* capacitance of the open latch input
let qrise = 0
let qfall = 0
meas tran qrise integ i(vcin) from=0.2n to=0.8n
meas tran qfall integ i(vcin) from=0.8n to=1.4n
let input_cap_ff = max(-qrise, qfall)/vsup*1e15

* Line supply charge over eight stage delays of the edge, shared by the two
* lines. Each cell passes half an edge pair in that time on average, so the
* charge of one cell over one period (a rising and a falling edge) is the
* total over eight.
let ra = -1
let fa = -1
let c11 = -1
let qline = 0
meas tran ra when v(xla.x3)=$&half rise=1 td=0.5n
meas tran fa when v(xlb.x4)=$&half fall=1 td=0.5n
meas tran c11 when v(xla.x11)=$&half rise=1 td=0.5n
if ra < 0 or fa < 0 or c11 < ra
  echo "error: a crossing of the open line was not found"
  let bad = 1
else
  meas tran qline integ i(vddl) from=$&ra to=$&c11
  let cell_charge_fc = -qline/8*1e15
end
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
  if bad > 0
    break
  end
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
  meas tran na when v(xla.x3)=$&half rise=1 td=0.5n
  meas tran nb when v(xlb.x4)=$&half fall=1 td=0.5n
  if sa < 0 or sb < 0 or na < 0 or nb < 0
    echo "error: a crossing was not found"
    let bad = 1
    break
  end
  let last = length(v(qa3)) - 1
  let qa = v(qa3)[last]
  let qb = v(qb4)[last]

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
  print stage_delay_ps vctrl_v input_cap_ff cell_charge_fc search_ps
end
quit
.endc

.end
