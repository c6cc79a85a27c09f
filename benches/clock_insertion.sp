clock insertion: CLK pin to CLKW through the clock gate and array driver
* ------------------------------------------------------------------
* clock_insertion.sp   array clock delay and edges on 5 pF
* ------------------------------------------------------------------

* CKEN changes this long after a CLK rising edge, as a flip-flop output does
.param tcq=150p

* ------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------
VDD   vdd  0 {vdd}
* the gate has its own supply so that its current is measured alone
VCG   vcg  0 {vdd}

* 500 MHz, rising edges at 1 + 2k ns
VCLK  clks 0 PULSE(0 {vdd} 0.975n 50p 50p 0.95n 2n)
RCLK  clks clk 50

* window of four edges, 5 to 11 ns
VEN   ens  0 PWL(0 0 {3n+tcq} 0 {3.05n+tcq} {vdd} {11n+tcq} {vdd} {11.05n+tcq} 0)
REN   ens  cken 1k

* ------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------
XCG   clk cken clkw vcg 0 clock_gate
* rest of the array: 1024 pixel CLKW inputs of about 3 fF and the wire
CWCLKW clkw 0 5p

.tran 20p 16n
.save v(clk) v(clkw) i(VCG)

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
.meas tran t_ins_r  trig v(clk) val={vdd/2} rise=3 targ v(clkw) val={vdd/2} rise=1
.meas tran t_ins_f  trig v(clk) val={vdd/2} fall=3 targ v(clkw) val={vdd/2} fall=1
.meas tran t_rise   trig v(clkw) val={0.1*vdd} rise=2 targ v(clkw) val={0.9*vdd} rise=2
.meas tran t_fall   trig v(clkw) val={0.9*vdd} fall=2 targ v(clkw) val={0.1*vdd} fall=2
.meas tran t_high   trig v(clkw) val={vdd/2} rise=4 targ v(clkw) val={vdd/2} fall=4
.meas tran v_before max v(clkw) from=0 to=4.5n
.meas tran v_after  max v(clkw) from=13.5n to=16n
.meas tran i_window avg i(VCG) from=5n to=13n

.meas tran insertion_rise_ps  param='t_ins_r*1e12'
.meas tran insertion_fall_ps  param='t_ins_f*1e12'
.meas tran clkw_rise_ps       param='t_rise*1e12'
.meas tran clkw_fall_ps       param='t_fall*1e12'
.meas tran last_pulse_ps      param='t_high*1e12'
.meas tran clkw_outside_mv    param='max(v_before, v_after)*1e3'
.meas tran gate_current_ma    param='-i_window*1e3'

.control
set num_threads=1
.endc

.end
