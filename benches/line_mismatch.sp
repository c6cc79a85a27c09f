* line_mismatch: spread of the sixteen stage delays in one line

* ------------------------------------------------------------------
* line_mismatch.sp   stage-delay spread of the fine line
* ------------------------------------------------------------------


* fixture current for 125 ps a stage at tt
.param ibias = 41u
.param cbias = 45p

* supplies
VDD   vdd   0 {vdd}

* bias fixture at the typical lock current
XMDP  vbp  vbp  vdd  vdd sg13_lv_pmos w=1.20u l=0.15u as=0.348p ad=0.348p ps=2.98u pd=2.98u
IBIAS vbp vbn {ibias}
XMDN  vbn  vbn  0    0   sg13_lv_nmos w=1.00u l=0.18u as=0.29p ad=0.29p ps=2.58u pd=2.58u
CBN   vbn 0   {cbias}
CBP   vbp vdd {cbias}

* hit driver, 50 ohm source and two inverters
VSRC  src 0 PULSE(0 {vdd} 1n 50p 50p 10n 20n)
RSRC  src drv 50
XMD1P drvb drv  vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMD1N drvb drv  0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMD2P hit  drvb vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMD2N hit  drvb 0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* lead-in and fine line, latches open
XLINE  hit tref tfb q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 0 vbn vbp vdd 0 fine_line

* tap loads
XMLtrefP trefl tref vdd vdd sg13_lv_pmos w=0.40u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
XMLtrefN trefl tref 0   0   sg13_lv_nmos w=0.20u l=0.13u as=0.058p ad=0.058p ps=0.98u pd=0.98u
XMLtfbP tfbl tfb vdd vdd sg13_lv_pmos w=0.40u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
XMLtfbN tfbl tfb 0   0   sg13_lv_nmos w=0.20u l=0.13u as=0.058p ad=0.058p ps=0.98u pd=0.98u

.save v(xline.x0) v(xline.x1) v(xline.x2) v(xline.x3) v(xline.x4) v(xline.x5) v(xline.x6) v(xline.x7) v(xline.x8) v(xline.x9) v(xline.x10) v(xline.x11) v(xline.x12) v(xline.x13) v(xline.x14) v(xline.x15) v(xline.x16)

* crossings of the photon edge
.meas tran t0 when v(xline.x0)={vdd/2} td=0.5n fall=1
.meas tran t1 when v(xline.x1)={vdd/2} td=0.5n rise=1
.meas tran t2 when v(xline.x2)={vdd/2} td=0.5n fall=1
.meas tran t3 when v(xline.x3)={vdd/2} td=0.5n rise=1
.meas tran t4 when v(xline.x4)={vdd/2} td=0.5n fall=1
.meas tran t5 when v(xline.x5)={vdd/2} td=0.5n rise=1
.meas tran t6 when v(xline.x6)={vdd/2} td=0.5n fall=1
.meas tran t7 when v(xline.x7)={vdd/2} td=0.5n rise=1
.meas tran t8 when v(xline.x8)={vdd/2} td=0.5n fall=1
.meas tran t9 when v(xline.x9)={vdd/2} td=0.5n rise=1
.meas tran t10 when v(xline.x10)={vdd/2} td=0.5n fall=1
.meas tran t11 when v(xline.x11)={vdd/2} td=0.5n rise=1
.meas tran t12 when v(xline.x12)={vdd/2} td=0.5n fall=1
.meas tran t13 when v(xline.x13)={vdd/2} td=0.5n rise=1
.meas tran t14 when v(xline.x14)={vdd/2} td=0.5n fall=1
.meas tran t15 when v(xline.x15)={vdd/2} td=0.5n rise=1
.meas tran t16 when v(xline.x16)={vdd/2} td=0.5n fall=1

* stage delays; a failed crossing fails every figure below it
.meas tran d1 param='t1 - t0'
.meas tran d2 param='t2 - t1'
.meas tran d3 param='t3 - t2'
.meas tran d4 param='t4 - t3'
.meas tran d5 param='t5 - t4'
.meas tran d6 param='t6 - t5'
.meas tran d7 param='t7 - t6'
.meas tran d8 param='t8 - t7'
.meas tran d9 param='t9 - t8'
.meas tran d10 param='t10 - t9'
.meas tran d11 param='t11 - t10'
.meas tran d12 param='t12 - t11'
.meas tran d13 param='t13 - t12'
.meas tran d14 param='t14 - t13'
.meas tran d15 param='t15 - t14'
.meas tran d16 param='t16 - t15'
.meas tran stage_mean param='(t16 - t0)/16'
.meas tran stage_variance param='((d1 - stage_mean)**2 + (d2 - stage_mean)**2 + (d3 - stage_mean)**2 + (d4 - stage_mean)**2 + (d5 - stage_mean)**2 + (d6 - stage_mean)**2 + (d7 - stage_mean)**2 + (d8 - stage_mean)**2 + (d9 - stage_mean)**2 + (d10 - stage_mean)**2 + (d11 - stage_mean)**2 + (d12 - stage_mean)**2 + (d13 - stage_mean)**2 + (d14 - stage_mean)**2 + (d15 - stage_mean)**2 + (d16 - stage_mean)**2)/15'

* figures
.meas tran stage_delay_ps  param='stage_mean*1e12'
.meas tran stage_sigma_pct param='100*sqrt(stage_variance)/stage_mean'

.tran 20p 4.5n

.control
set num_threads=1
.endc

.end
