* dll_lock: DLL from reset with the array bias load

* ------------------------------------------------------------------
* dll_lock.sp   DLL lock from reset with the array bias load
* ------------------------------------------------------------------

.include $ROOT/levels/dll.sp

.param release = 10.5n

* supplies
VDD   vdd        0 {vdd}

* clock, 50 ohm source with 50 ps edges
VCLK  clk_source 0 PULSE(0 {vdd} 0.975n 50p 50p 0.95n 2n)
RCLK  clk_source clk 50

* reset, released after five cycles
VRST  rst        0 PWL(0 {vdd} {release} {vdd} {release + 50p} 0)

* reference current, 10 Mohm output resistance
IREF  vdd        iref 5u
RIREF vdd        iref 10meg

XDLL  clk rst iref vctrl vbn vbp vdd 0 dll

* array loads, bias lines of 1024 pixels
CBN   vbn        0   50p
CBP   vbp        vdd 50p

.save v(rst) v(xdll.xline.x0) v(xdll.xline.x16) v(vbn) v(vbp) v(xdll.vbn_r) v(xdll.vbp_r) i(vdd) v(vctrl)
.tran 20p 522n

* The array servos recover from the reset's wind-up with a stiff edge, and
* at the default tolerance ngspice stopped on a timestep too small (ss_hot
* at 165 ns, ff_cold at 204 ns).
.option reltol=1e-4
* At that tolerance the operating point at ss, -20 C, 1.32 V ran out of its
* default 100 iterations in every stepping method; 1000 let gmin stepping
* converge there (design note 5.11).
.option itl1=1000 itl2=1000

.control
set num_threads=1
run
wrdata dll_lock.txt v(rst) v(xdll.xline.x0) v(xdll.xline.x16) v(vbn) v(vbp) v(xdll.vbn_r) v(xdll.vbp_r) i(vdd)
quit
.endc

* settled biases for the whole-circuit benches
.meas tran vctrl_end avg v(vctrl) from=482n to=522n
.meas tran vbn_end   avg v(vbn)   from=482n to=522n
.meas tran vbp_end   avg v(vbp)   from=482n to=522n

.end
