* buffer_ac: loop gain of the replica buffer with its pump load

* ------------------------------------------------------------------
* buffer_ac.sp   loop gain of the replica buffer with its pump load
* ------------------------------------------------------------------

* supplies and references
VDD   vdd   0 {vdd}
IREF  vdd   iref 5u
RIREF vdd   iref 10meg
VC    vc    0 0.6
XBM   vc iref pbias vbnr vbpr vbn vbp vdd 0 bias_mirror

* pump idle, both currents steered into the dummy node
VUP   up    0 0
VUPB  upb   0 {vdd}
VDN   dn    0 0
VDNB  dnb   0 {vdd}

* One buffer at each control voltage of the lock range. The loop is cut at
* the output. The inductor closes it for the operating point and opens it
* for the AC test signal, which enters through the capacitor.
VC1   vc1   0 0.40
XCP1  up upb dn dnb vc1 out1 iref pbias vdd 0 charge_pump
XBUF1 vc1 in1 out1 iref vdd 0 replica_buffer
LB1   out1  in1  1g
CB1   in1   ac   1

VC2   vc2   0 0.55
XCP2  up upb dn dnb vc2 out2 iref pbias vdd 0 charge_pump
XBUF2 vc2 in2 out2 iref vdd 0 replica_buffer
LB2   out2  in2  1g
CB2   in2   ac   1

VC3   vc3   0 0.70
XCP3  up upb dn dnb vc3 out3 iref pbias vdd 0 charge_pump
XBUF3 vc3 in3 out3 iref vdd 0 replica_buffer
LB3   out3  in3  1g
CB3   in3   ac   1

VC4   vc4   0 0.85
XCP4  up upb dn dnb vc4 out4 iref pbias vdd 0 charge_pump
XBUF4 vc4 in4 out4 iref vdd 0 replica_buffer
LB4   out4  in4  1g
CB4   in4   ac   1

VAC   ac    0 DC 0 AC 1

.ac dec 50 1k 10g

.control
set num_threads=1
run

* loop gain of each buffer, whose input node carries the unit test signal
let gain1 = -v(out1)/v(in1)
let gain2 = -v(out2)/v(in2)
let gain3 = -v(out3)/v(in3)
let gain4 = -v(out4)/v(in4)
let db1 = db(gain1)
let db2 = db(gain2)
let db3 = db(gain3)
let db4 = db(gain4)
let ph1 = 180/pi*cph(gain1)
let ph2 = 180/pi*cph(gain2)
let ph3 = 180/pi*cph(gain3)
let ph4 = 180/pi*cph(gain4)

meas ac ugf1 when db1=0 fall=1
meas ac ugf2 when db2=0 fall=1
meas ac ugf3 when db3=0 fall=1
meas ac ugf4 when db4=0 fall=1
meas ac lag1 find ph1 when db1=0 fall=1
meas ac lag2 find ph2 when db2=0 fall=1
meas ac lag3 find ph3 when db3=0 fall=1
meas ac lag4 find ph4 when db4=0 fall=1
meas ac dc1 find db1 at=1k
meas ac dc2 find db2 at=1k
meas ac dc3 find db3 at=1k
meas ac dc4 find db4 at=1k

* worst of the four
let margin = vector(4)
let margin[0] = 180 + lag1
let margin[1] = 180 + lag2
let margin[2] = 180 + lag3
let margin[3] = 180 + lag4
let ugf = vector(4)
let ugf[0] = ugf1
let ugf[1] = ugf2
let ugf[2] = ugf3
let ugf[3] = ugf4
let gain = vector(4)
let gain[0] = dc1
let gain[1] = dc2
let gain[2] = dc3
let gain[3] = dc4
let phase_margin_deg = minimum(margin)
let unity_gain_mhz = minimum(ugf)/1e6
let dc_gain_db = minimum(gain)
print phase_margin_deg unity_gain_mhz dc_gain_db
quit
.endc

.end
