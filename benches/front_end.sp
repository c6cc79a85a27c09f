front end: SPAD avalanche to HIT, dead time and charge per conversion
* ------------------------------------------------------------------
* front_end.sp   SPAD front end on its lead-in load
* ------------------------------------------------------------------

.param tphoton=20n vq=0.2 vbd=10

.include $ROOT/benches/models/spad_model.sp

* ------------------------------------------------------------------
* Supplies and biases
* ------------------------------------------------------------------
VDD   vdd   0 {vdd}
* the front end has its own supply so that its charge is measured alone
VFE   vfe   0 {vdd}
* anode at -vbd, which makes the excess bias equal to VDD
VAN   anode 0 {-vbd}
VQ    vq    0 {vq}
* lead-in biases near lock, for its input load only
VBN   vbn   0 0.6
VBP   vbp   0 {vdd-0.6}

* ------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------
XSPAD spad anode spad_model tphoton={tphoton} vbd={vbd}
XFE   spad vq hit vfe 0 spad_frontend
XLEAD hit x0 tap qlead 0 vbn vbp vdd 0 line_cell

.tran 20p {tphoton+100n}
.save v(spad) v(hit) i(VFE)

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
.meas tran t_hit    trig at={tphoton} targ v(hit) val={vdd/2} rise=1
.meas tran t_rise   trig v(hit) val={0.1*vdd} rise=1 targ v(hit) val={0.9*vdd} rise=1
.meas tran t_dead   trig at={tphoton} targ v(hit) val={vdd/2} fall=1
.meas tran t_full   trig at={tphoton} targ v(spad) val={0.9*vdd} rise=1
.meas tran v_quench min v(spad)
.meas tran i_idle   avg i(VFE) from={tphoton-15n} to={tphoton-1n}
.meas tran q_total  integ i(VFE) from={tphoton-1n} to={tphoton+99n}

.meas tran hit_latency_ps     param='t_hit*1e12'
.meas tran hit_rise_ps        param='t_rise*1e12'
.meas tran dead_time_ns       param='t_dead*1e9'
.meas tran recharge_ns        param='t_full*1e9'
.meas tran quench_level_mv    param='v_quench*1e3'
.meas tran frontend_idle_na   param='-i_idle*1e9'
.meas tran frontend_charge_fc param='(i_idle*100n-q_total)*1e15'

.control
set num_threads=1
.endc

.end
