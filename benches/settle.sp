* CAYEF stage settling at the sampling instant
* ------------------------------------------------------------------------------
* settle.sp   Both stages in the running modulator, one phase of each stretched
* ------------------------------------------------------------------------------

.include ../spice/cayef_core.spice
.include ../spice/cayef_quantizer.spice

.param tclk=25n
.param tstretch={10 * tclk + tclk / 2}
.param tlong={6 * tclk / 2}

* supply and references
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vrefp refp_s 0 1.2
Rrefp refp_s refp 50
Vrefn refn_s 0 0.6
Rrefn refn_s refn 50

* Input steps from -0.3 V to 0.45 V in phase 2 of cycle 9, so that V of cycle
* 10 is a large step.
Vinp inp_s 0 pwl(0 0.75 240n 0.75 240.2n 1.125)
Rinp inp_s inp 50
Vinn inn_s 0 pwl(0 1.05 240n 1.05 240.2n 0.675)
Rinn inn_s inn 50

* Clock. Cycles 0 to 9 run at 40 MHz, then phase 2 of cycle 10 (V forms) and
* phase 1 of cycle 11 (E forms) each last six normal phases.
Vnormal clk_normal 0 pulse(0 {vdd} 0 200p 200p {tclk / 2 - 200p} {tclk})
Vlong clk_long 0 pwl(0 {vdd} {tstretch} {vdd} {tstretch + 200p} 0 {tstretch + tlong} 0
+ {tstretch + tlong + 200p} {vdd} {tstretch + 2 * tlong} {vdd} {tstretch + 2 * tlong + 200p} 0)
Bclk clk_s 0 v = time < tstretch - 1n ? v(clk_normal) : v(clk_long)
Rclk clk_s clk_pin 50
Xgate vss clk_pin vss vss vdd vdd clk sky130_fd_sc_hd__and2b_1

* sequencer outputs as after wake-up, S/H reset for four cycles
Xtie vss vss vdd vdd high low sky130_fd_sc_hd__conb_1
Vshr shr_s 0 pwl(0 {vdd} {4 * tclk + 0.3n} {vdd} {4 * tclk + 0.5n} 0)
Rshr shr_s shr_pin 50
Xshr shr_pin vss vss vdd vdd shr sky130_fd_sc_hd__buf_2

* trim code 1000
Xcore clk high high shr inp inn refp refn high low low low y2 y1 y0 vdd vss cayef_core

* output loads
Xl2 y2 vss vss vdd vdd nc2 sky130_fd_sc_hd__inv_1
Xl1 y1 vss vss vdd vdd nc1 sky130_fd_sc_hd__inv_1
Xl0 y0 vss vss vdd vdd nc0 sky130_fd_sc_hd__inv_1

.save v(clk_pin) v(xcore.rst1) v(xcore.rst2) v(xcore.vop) v(xcore.von) v(xcore.eop) v(xcore.eon)
* The error is read at the 1e-4 level, so the tolerances are tighter and
* device bypass is off.
.options klu reltol=1e-4 vntol=1e-7
.tran 0.2n {tstretch + 2 * tlong + 3n}

.control
set wr_singlescale
set wr_vecnames
run
rusage time
let clock = v(clk_pin)
let rst1 = v(xcore.rst1)
let rst2 = v(xcore.rst2)
let vs = v(xcore.vop) - v(xcore.von)
let es = v(xcore.eop) - v(xcore.eon)
wrdata settle_record.txt clock rst1 rst2 vs es
quit
.endc

.end
