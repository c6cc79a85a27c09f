clock insertion: CLK pin to CLKW through the clock gate and array driver

* ------------------------------------------------------------------
* clock_insertion.sp   array clock delay, edges and power
* ------------------------------------------------------------------

.include $ROOT/benches/models/design_params.sp

* CKEN changes this long after a CLK rising edge, as a flip-flop output does
.param tcq    = 150p
.param open   = {3n+tcq}
.param close  = {3n+full*period+tcq}
.param stop   = {close+20n}

* ------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------
VDD   vdd  0 {vdd}
* the gate has its own supply so that its current is measured alone
VCG   vcg  0 {vdd}

* 500 MHz, rising edges at 1 + 2k ns
VCLK  clks 0 PULSE(0 {vdd} 0.975n 50p 50p 0.95n 2n)
RCLK  clks clk 50

* one full window, CLKW edges from 5 ns
VEN   ens  0 PWL(0 0 {open} 0 {open+50p} {vdd} {close} {vdd} {close+50p} 0)
REN   ens  cken 1k

* ------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------
XCG   clk cken clkw vcg 0 clock_gate
* the whole array, pixel gates and row wires (cestdc/design.py)
CWCLKW clkw 0 {array_clock_load}

.tran 20p {stop}
.save v(clk) v(clkw) i(VCG)

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
.meas tran t_ins_r  trig v(clk) val={vdd/2} rise=3 targ v(clkw) val={vdd/2} rise=1
.meas tran t_ins_f  trig v(clk) val={vdd/2} fall=3 targ v(clkw) val={vdd/2} fall=1
.meas tran t_rise   trig v(clkw) val={0.1*vdd} rise=2 targ v(clkw) val={0.9*vdd} rise=2
.meas tran t_fall   trig v(clkw) val={0.9*vdd} fall=2 targ v(clkw) val={0.1*vdd} fall=2
.meas tran t_high   trig v(clkw) val={vdd/2} rise={full} targ v(clkw) val={vdd/2} fall={full}
.meas tran v_before max v(clkw) from=0 to=4.5n
.meas tran v_after  max v(clkw) from={close+2.5n} to={stop}
.meas tran i_window avg i(VCG) from=5n to={close-0.15n}

* The gate draws its idle current at every CLK edge, and each window adds
* the charge of its CLKW edges and of the enable latch's own edges.
.meas tran i_idle   avg i(VCG) from={close+6n} to={stop}
.meas tran q_span   integ i(VCG) from=2n to={close+6n}

.meas tran insertion_rise_ps  param='t_ins_r*1e12'
.meas tran insertion_fall_ps  param='t_ins_f*1e12'
.meas tran clkw_rise_ps       param='t_rise*1e12'
.meas tran clkw_fall_ps       param='t_fall*1e12'
.meas tran clkw_edge_ps       param='max(t_rise, t_fall)*1e12'
.meas tran last_pulse_ps      param='t_high*1e12'
.meas tran clkw_outside_mv    param='max(v_before, v_after)*1e3'
.meas tran gate_current_ma    param='-i_window*1e3'
.meas tran window_charge_nc   param='-(q_span - i_idle*(close+4n))*1e9'
.meas tran clock_pixel_ua
+     param='(-i_idle + window_charge_nc*1e-9*rate)/pixels*1e6'

.control
set num_threads=1
.endc

.end
