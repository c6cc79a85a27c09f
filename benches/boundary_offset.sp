* boundary_offset: coarse-fine boundary and in-pixel latency of one pixel at its lock point

* ------------------------------------------------------------------
* boundary_offset.sp   boundary offset and in-pixel latency
* ------------------------------------------------------------------

.include $ROOT/benches/models/design_params.sp
.include $ROOT/levels/pixel.sp
.include $ROOT/benches/models/spad_model.sp

* search variables, set by the control loop
.param vctrl = 0.6
.param win   = 0
.param ckon  = 0
.param tpa   = 0.1n
.param tpb   = 0.1n
.param tpc   = 0.1n

* constants of the control loop
* The photon bisections run between tlow and thigh, which hold the capture
* boundary before the first CLKW edge at every corner.
.csparam half    = {vdd/2}
.csparam vsup    = {vdd}
.csparam period  = 2n
.csparam tlow    = 0.45n
.csparam thigh   = 1.75n
.csparam tlock   = 3.2n
.csparam tstop   = 2.6n
.csparam ahead   = 10p

* ------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------
VDD   vdd   0 {vdd}
VAN   anode 0 -10
VQ    vq    0 0.2

* bias mirror at a held control voltage, the array's gates (116 pF and
* 122 pF at tt) and wires on its legs
IREF  vdd   iref 5u
VC    vc    0 {vctrl}
XBM   vc iref pbias vbnr vbpr vbn vbp vdd 0 bias_mirror
CBN   vbn   0   {bias_wire + 116p}
CBP   vbp   vdd {bias_wire + 122p}

* ------------------------------------------------------------------
* Clock, window and clear
* ------------------------------------------------------------------
* CLK crosses half the supply at 1 + 2k ns. CKEN low stops CLKW during the
* lock search, so the latches stay open as in the replica.
VCLK  clks  0 PULSE(0 {vdd} 0.975n 50p 50p 0.95n 2n)
RCLK  clks  clk 50
VCKEN ckens 0 {ckon}
RCKEN ckens cken 1k
XCG   clk cken clkw vdd 0 clock_gate

* rest of the array on CLKW
CCLKW clkw  0 {array_clock_load - 3*pixel_clock_load}

* WIN and CLR from 200 ohm drivers on the array's wires
VWIN  wins  0 {win}
RWIN  wins  win 200
CWIN  win   0 1p
VCLR  clrs  0 PWL(0 {vdd} 0.25n {vdd} 0.3n 0)
RCLR  clrs  clr 200
CCLR  clr   0 1p

* ------------------------------------------------------------------
* Pixels
* ------------------------------------------------------------------
* Pixel a looks for the capture boundary at the first CLKW edge. Pixels b
* and c look for the photons whose edge reaches stage 2 (falling) and
* stage 3 (rising) as the latches sample, well ahead of the capture
* boundary, so their strobe is timed by CLKW alone. The mean of the two
* holds no rising-against-falling offset of the latch.
XSPA  spa anode spad_model tphoton={tpa} vbd=10
XPA   spa vq clkw win clr vbn vbp ena donea
+     qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 qa15 qa16 vdd 0 pixel
XSPB  spb anode spad_model tphoton={tpb} vbd=10
XPB   spb vq clkw win clr vbn vbp enb doneb
+     qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 vdd 0 pixel
XSPC  spc anode spad_model tphoton={tpc} vbd=10
XPC   spc vq clkw win clr vbn vbp enc donec
+     qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qc12 qc13 qc14 qc15 qc16 vdd 0 pixel

.control
set num_threads=1
save v(clkw) v(donea) v(doneb) v(donec) v(qa1) v(qb2) v(qc3) v(xpa.xline.x0) v(xpa.xline.x16)
save v(xpb.hit) v(xpb.xgate.armb) v(xpb.xline.x0) v(xpb.xline.x2) v(xpc.hit) v(xpc.xline.x0) v(xpc.xline.x3)

* Vectors that outlive a run are made here, in the constant plot, because
* a vector first made after a run is lost with that run's plot.
let vlow       = 0
let vhigh      = vsup
let vtry       = 0
let vlast      = 0
let vprev      = 0
let speed      = 0
let speed_last = 0
let speed_prev = 0
let step       = 0
let runs       = 0
let bad        = 0
let t0         = 0
let t16        = 0
let delay      = 0
let alo        = 0
let ahi        = 0
let blo        = 0
let bhi        = 0
let clo        = 0
let chi        = 0
let atry       = 0
let btry       = 0
let ctry       = 0
let early_a    = 0
let early_b    = 0
let early_c    = 0
let last       = 0
let tn         = 0
let tsb        = 0
let tsc        = 0
let thb        = 0
let thc        = 0
let tlb        = 0
let tx0b       = 0
let tx2b       = 0
let tx0c       = 0
let tx3c       = 0
let tsa        = 0
let tcap       = 0
let tzero      = 0
let caught_m   = 0

* ------------------------------------------------------------------
* Lock point, one period for the sixteen stages of pixel a
* ------------------------------------------------------------------
* Pixel a's own line stands in for the replica here, so the held point
* carries the array legs' error against the replica legs (0.2% at most by
* the array_bias_error row), about 0.25 ps a stage.
* Secant steps on the line's speed (1/delay), which is close to linear in
* VCTRL, kept inside the bracket by a bisection where a step leaves it. A
* failed measure keeps its last value, so every crossing has a sentinel,
* and a line that never reaches stage 16 has a negative speed.
let vtry = 0.3
while step < 10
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
  tran 50p $&tlock
  let runs = runs + 1
  let t0 = -1
  let t16 = -1
  meas tran t0 when v(xpa.xline.x0)=$&half fall=1
  meas tran t16 when v(xpa.xline.x16)=$&half fall=1
  if t0 > 0 and t16 > t0
    let delay = t16 - t0
    let speed = 1/delay - 1/period
  else
    let delay = 0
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
  if abs(delay - period) < 1p
    break
  end
end
if abs(delay - period) > 2p
  echo "error: no held VCTRL gives one period of delay"
  quit 1
end

* ------------------------------------------------------------------
* Photon bisections at the first CLKW edge
* ------------------------------------------------------------------
* Early means strobed at the edge and, for b and c, read as passed. Step 0
* tries the early bound and step 1 the late one.
alterparam win = $&vsup
alterparam ckon = $&vsup
let alo = tlow
let ahi = thigh
let blo = tlow
let bhi = thigh
let clo = tlow
let chi = thigh
let step = 0
while step < 13
  if step = 0
    let atry = alo
    let btry = blo
    let ctry = clo
  end
  if step = 1
    let atry = ahi
    let btry = bhi
    let ctry = chi
  end
  if step > 1
    let atry = (alo + ahi)/2
    let btry = (blo + bhi)/2
    let ctry = (clo + chi)/2
  end
  alterparam tpa = $&atry
  alterparam tpb = $&btry
  alterparam tpc = $&ctry
  reset
  tran 50p $&tstop
  let runs = runs + 1
  let last = length(v(donea)) - 1
  let early_a = v(donea)[last] gt half
  let early_b = (v(doneb)[last] gt half) and (v(qb2)[last] lt half)
  let early_c = (v(donec)[last] gt half) and (v(qc3)[last] gt half)
  if step = 0 and (early_a = 0 or early_b = 0 or early_c = 0)
    echo "error: a photon at the early bound is not strobed and passed at the edge"
    quit 1
  end
  if step = 1 and (early_a = 1 or early_b = 1 or early_c = 1)
    echo "error: a photon at the late bound is strobed at the edge"
    quit 1
  end
  if step > 1
    if early_a = 1
      let alo = atry
    else
      let ahi = atry
    end
    if early_b = 1
      let blo = btry
    else
      let bhi = btry
    end
    if early_c = 1
      let clo = ctry
    else
      let chi = ctry
    end
  end
  let step = step + 1
end

* ------------------------------------------------------------------
* Crossings at the found photon times
* ------------------------------------------------------------------
* Pixel b and c sit on their own boundaries, where the strobed stage crosses
* at the sampling instant. Pixel a takes a photon 10 ps ahead of the capture
* boundary, whose decision resolves late. How late its strobe comes and
* whether it reads stage 1 as passed are printed, and no row judges them.
let tcap = (alo + ahi)/2
let btry = (blo + bhi)/2
let ctry = (clo + chi)/2
let atry = tcap - ahead
alterparam tpa = $&atry
alterparam tpb = $&btry
alterparam tpc = $&ctry
reset
tran 50p $&tstop
let runs = runs + 1
let tn = -1
let tsa = -1
let tsb = -1
let tsc = -1
let thb = -1
let thc = -1
let tlb = -1
let tx0b = -1
let tx2b = -1
let tx0c = -1
let tx3c = -1
meas tran tn when v(clkw)=$&half rise=1
meas tran tsa when v(donea)=$&half rise=1
meas tran tsb when v(doneb)=$&half rise=1
meas tran tsc when v(donec)=$&half rise=1
meas tran thb when v(xpb.hit)=$&half rise=1
meas tran thc when v(xpc.hit)=$&half rise=1
meas tran tlb when v(xpb.xgate.armb)=$&half fall=1
meas tran tx0b when v(xpb.xline.x0)=$&half fall=1
meas tran tx2b when v(xpb.xline.x2)=$&half fall=1
meas tran tx0c when v(xpc.xline.x0)=$&half fall=1
meas tran tx3c when v(xpc.xline.x3)=$&half rise=1
if tn < 0 or tsa < 0 or tsb < 0 or tsc < 0 or thb < 0 or thc < 0 or tlb < 0
  let bad = 1
end
if tx0b < 0 or tx2b < 0 or tx0c < 0 or tx3c < 0
  let bad = 1
end
if bad > 0
  echo "error: a crossing is missing at the found photon times"
  quit 1
end
let last = length(v(qa1)) - 1
let caught_m = v(qa1)[last] gt half

* Stage 2 and 3 must be sampled ahead of the capture boundary, and their
* strobes timed by CLKW alone, or the searches found the boundary itself.
if bhi > tcap - 20p or chi > bhi
  echo "error: stage 2 and 3 are not sampled ahead of the capture boundary"
  quit 1
end
if abs(tsb - tsc) > 5p
  echo "error: the strobe of pixel b or c follows a late EN, not CLKW"
  quit 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
* The zero is the photon time whose lead-in edge (x0) crosses at the
* sampling instant, taken from both pixels' own runs. All times are
* against the CLKW edge at the pixel.
let tzero          = (btry + tx2b - tx0b + ctry + tx3c - tx0c)/2
let capture_ps     = (tcap - tn)*1e12
let zero_ps        = (tzero - tn)*1e12
let boundary_ps    = (tzero - tcap)*1e12
let stage_delay_ps = delay/16*1e12
let lead_in_ps     = (tx0b - thb + tx0c - thc)/2*1e12
let front_end_ps   = (thb - btry + thc - ctry)/2*1e12
let decision_ps    = (tlb - thb)*1e12
let unlocked_ps    = boundary_ps + lead_in_ps - decision_ps
let strobe_ps      = (tsb - tn)*1e12
let late_strobe_ps = (tsa - tsb)*1e12
let search_ps      = max(ahi - alo, max(bhi - blo, chi - clo))*1e12
let vctrl_v        = vtry
echo "capture_ps = $&capture_ps"
echo "zero_ps = $&zero_ps"
echo "boundary_ps = $&boundary_ps"
echo "caught_stage1 = $&caught_m"
echo "stage_delay_ps = $&stage_delay_ps"
echo "lead_in_ps = $&lead_in_ps"
echo "front_end_ps = $&front_end_ps"
echo "decision_delay_ps = $&decision_ps"
echo "b_unlocked_ps = $&unlocked_ps"
echo "clkw_strobe_ps = $&strobe_ps"
echo "late_strobe_ps = $&late_strobe_ps"
echo "search_ps = $&search_ps"
echo "vctrl_v = $&vctrl_v"
echo "runs = $&runs"
quit
.endc

.end
