* array_bias_mismatch: array starving current against the replica's at the lock point

* ------------------------------------------------------------------
* array_bias_mismatch.sp   array bias error at the held lock point
* ------------------------------------------------------------------

.include $ROOT/benches/models/design_params.sp

.param vctrl = 0.6

* constants of the control loop
.csparam half   = {vdd/2}
.csparam vsup   = {vdd}
.csparam target = 125p

* ------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------
VDD   vdd   0 {vdd}
VDDL  vddl  0 {vdd}

IREF  vdd   iref 5u
VC    vc    0 {vctrl}
XBM   vc iref pbias vbnr vbpr vbn vbp vdd 0 bias_mirror

* ------------------------------------------------------------------
* Array load
* ------------------------------------------------------------------
* The 20,480 starving gates of each kind (the line's 19 cells and the
* strobe gate's arm in each of 1024 pixels), source, drain and bulk on
* their rail, as the idle lines hold them, drawn as one device of 40,960
* fingers (about 116 pF of NMOS and 122 pF of PMOS gate at tt, scaled
* from an ac run of 19,456). Their gate leakage is read through the zero-volt
* sources. The row wires are those of design_params.sp.
VLN   vbn   gan 0
VLP   vbp   gap 0
XAN   0     gan 0   0   sg13_lv_nmos w=65536u l=0.18u ng=40960
XAP   vdd   gap vdd vdd sg13_lv_pmos w=81920u l=0.15u ng=40960
CWN   vbn   0   {bias_wire}
CWP   vbp   vdd {bias_wire}

* ------------------------------------------------------------------
* Current probes
* ------------------------------------------------------------------
* One starving device of each kind in saturation (drain at VDD/2) on each
* bias, free of mismatch, so the ratio of a pair is the array's current
* against the replica's. The controlled sources keep the probes' gates off
* the replica nodes.
EQN1  gqn1  0   vbn  0   1
EQN2  gqn2  0   vbnr 0   1
EQP1  gqp1  0   vbp  0   1
EQP2  gqp2  0   vbpr 0   1
VQN1  dqn1  0   {vdd/2}
VQN2  dqn2  0   {vdd/2}
VQP1  dqp1  0   {vdd/2}
VQP2  dqp2  0   {vdd/2}
XQN1  dqn1  gqn1 0   0   sg13_lv_nmos w=3.2u l=0.18u ng=2 mm_ok=0
XQN2  dqn2  gqn2 0   0   sg13_lv_nmos w=3.2u l=0.18u ng=2 mm_ok=0
XQP1  dqp1  gqp1 vdd vdd sg13_lv_pmos w=4.0u l=0.15u ng=2 mm_ok=0
XQP2  dqp2  gqp2 vdd vdd sg13_lv_pmos w=4.0u l=0.15u ng=2 mm_ok=0

* ------------------------------------------------------------------
* Replica line for the lock point
* ------------------------------------------------------------------
* hit driver, 50 ohm source and two inverters
VSRC  src   0 PULSE(0 {vdd} 1n 50p 50p 7n 20n)
RSRC  src   drv 50
XMD1P drvb  drv  vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMD1N drvb  drv  0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMD2P hit   drvb vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMD2N hit   drvb 0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* lead-in and five cells on the replica legs, latches open
XLEAD  hit x0 t0 q0 0 vbnr vbpr vddl 0 line_cell
XCELL1 x0  x1 t1 q1 0 vbnr vbpr vddl 0 line_cell
XCELL2 x1  x2 t2 q2 0 vbnr vbpr vddl 0 line_cell
XCELL3 x2  x3 t3 q3 0 vbnr vbpr vddl 0 line_cell
XCELL4 x3  x4 t4 q4 0 vbnr vbpr vddl 0 line_cell
XCELL5 x4  x5 t5 q5 0 vbnr vbpr vddl 0 line_cell

.control
set num_threads=1
save v(x1) v(x5)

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
let delay      = 0
let error_n    = 0
let error_p    = 0
let error_pct  = 0
let leak_n     = 0
let leak_p     = 0

* ------------------------------------------------------------------
* Lock point, 125 ps a stage on the replica legs
* ------------------------------------------------------------------
* Secant steps on the line's speed (1/delay), kept inside the bracket by a
* bisection, until the delay is within 0.2 ps. A failed measure keeps its
* last value, so every crossing has a sentinel, and a line that never
* reaches the fifth cell has zero speed.
let vtry = 0.3
while step < 12
  if step = 1
    let vtry = vsup - 0.3
  end
  if step > 1
    let vtry = (vlow + vhigh)/2
    if abs(speed_last - speed_prev) > 1e-3/target
      let vtry = vlast - speed_last*(vlast - vprev)/(speed_last - speed_prev)
    end
    if vtry <= vlow or vtry >= vhigh
      let vtry = (vlow + vhigh)/2
    end
  end
  alterparam vctrl = $&vtry
  reset
  tran 20p 5n
  let ta = -1
  let tb = -1
  meas tran ta when v(x1)=$&half rise=1 td=0.5n
  meas tran tb when v(x5)=$&half rise=1 td=0.5n
  let delay = 1
  if ta > 0 and tb > ta
    let delay = (tb - ta)/4
  end
  let speed = 1/delay - 1/target
  if abs(delay - target) < 0.2p
    let vlast = vtry
    break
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
if abs(delay - target) > 0.2p
  echo "error: no control voltage gives 125 ps a stage"
  quit 1
end

* ------------------------------------------------------------------
* Array against replica, operating point at the held lock point
* ------------------------------------------------------------------
alterparam vctrl = $&vlast
reset
save i(vqn1) i(vqn2) i(vqp1) i(vqp2) i(vln) i(vlp)
op
let error_n = 100*(i(vqn1)/i(vqn2) - 1)
let error_p = 100*(i(vqp1)/i(vqp2) - 1)
let error_pct = error_n
if abs(error_p) > abs(error_n)
  let error_pct = error_p
end
let leak_n = i(vln)*1e9
let leak_p = -i(vlp)*1e9

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
let vctrl_v = vlast
let stage_delay_ps = delay*1e12
echo "array_bias_error_pct = $&error_pct"
echo "array_bias_n_pct = $&error_n"
echo "array_bias_p_pct = $&error_p"
echo "array_leak_n_na = $&leak_n"
echo "array_leak_p_na = $&leak_p"
echo "vctrl_v = $&vctrl_v"
echo "stage_delay_ps = $&stage_delay_ps"
quit
.endc

.end
