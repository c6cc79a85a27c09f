clock load: CLKW charge of one pixel against the design value

* ------------------------------------------------------------------
* clock_load.sp   CLKW gate load of one pixel
* ------------------------------------------------------------------

.include $ROOT/levels/pixel.sp
.include $ROOT/benches/models/spad_model.sp
.include $ROOT/benches/models/design_params.sp

.param edge = 50p

* ------------------------------------------------------------------
* Supplies and biases
* ------------------------------------------------------------------
VDD   vdd   0 {vdd}
VAN   anode 0 -10
VQ    vq    0 0.2
* line biases near lock, for the strobed pixel's line only
VBN   vbn   0 0.6
VBP   vbp   0 {vdd-0.6}

* each pixel on its own supply and its own CLKW probe
VDDI  vddi  0 {vdd}
VDDS  vdds  0 {vdd}
VPRI  clkw  clkwi 0
VPRS  clkw  clkws 0

* ------------------------------------------------------------------
* Clock and window
* ------------------------------------------------------------------
* CLKW rises at 1 + 2k ns from a 100 ohm source
VCLKW clkwd 0 PULSE(0 {vdd} {1n-edge/2} {edge} {edge} {1n-edge} 2n)
RCLKW clkwd clkw 100
VWIN  win   0 {vdd}
VCLR  clr   0 PWL(0 {vdd} 0.3n {vdd} 0.35n 0)

* ------------------------------------------------------------------
* Pixels
* ------------------------------------------------------------------
* idle pixel, no photon in the run
XSPI  spadi anode spad_model tphoton=1 vbd=10
XPXI  spadi vq clkwi win clr vbn vbp eni donei
+     qi1 qi2 qi3 qi4 qi5 qi6 qi7 qi8 qi9 qi10 qi11 qi12 qi13 qi14 qi15 qi16 vddi 0 pixel

* strobed pixel, photon at 2.3 ns, DONE held from the edge at 3 ns
XSPS  spads anode spad_model tphoton=2.3n vbd=10
XPXS  spads vq clkws win clr vbn vbp ens dones
+     qs1 qs2 qs3 qs4 qs5 qs6 qs7 qs8 qs9 qs10 qs11 qs12 qs13 qs14 qs15 qs16 vdds 0 pixel

.tran 20p 8n
.save v(clkw) v(dones) v(donei) i(VPRI) i(VPRS)

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
* rising edge at 5 ns, falling edge at 6 ns
.meas tran q_idle_rise   integ i(VPRI) from=4.7n to=5.7n
.meas tran q_idle_fall   integ i(VPRI) from=5.7n to=6.7n
.meas tran q_done_rise   integ i(VPRS) from=4.7n to=5.7n
.meas tran q_done_fall   integ i(VPRS) from=5.7n to=6.7n
.meas tran v_done        min v(dones) from=4n to=8n
.meas tran v_idle        max v(donei) from=4n to=8n

.meas tran idle_rise_ff   param='q_idle_rise/vdd*1e15'
.meas tran idle_fall_ff   param='-q_idle_fall/vdd*1e15'
.meas tran done_rise_ff   param='q_done_rise/vdd*1e15'
.meas tran done_fall_ff   param='-q_done_fall/vdd*1e15'
* A pixel out of its state (DONE not held, or set without a photon) adds
* 1 nF, so that both rows fail rather than pass on the wrong pixel.
.meas tran states_ok
+     param='(v_done > 0.9*vdd) * (v_idle < 0.1*vdd)'
.meas tran pixel_clock_load_ff
+     param='max(max(idle_rise_ff, idle_fall_ff), max(done_rise_ff, done_fall_ff)) + 1e6*(1 - states_ok)'
.meas tran design_margin_ff
+     param='pixel_clock_load*1e15 - pixel_clock_load_ff'

.control
set num_threads=1
.endc

.end
