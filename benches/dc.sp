* CAYEF DC transfer, 64-output triangular mean, and active power
* ------------------------------------------------------------------------------
* dc.sp   Whole-modulator DC level and power bench
* ------------------------------------------------------------------------------

.include ../spice/cayef_core.spice
.include ../spice/cayef_quantizer.spice

.param xdc=0.04
.param tclk=25n cycles=74

* supply and references
Vdd  vdd 0 {vdd}
Vrefp refp_s 0 1.2
Rrefp refp_s refp 50
Vrefn refn_s 0 0.6
Rrefn refn_s refn 50

* input, 50 ohm a side
Vinp inp_s 0 {0.9 + xdc / 2}
Rinp inp_s inp 50
Vinn inn_s 0 {0.9 - xdc / 2}
Rinn inn_s inn 50

* clock through the pin gate
Vclk clk_s 0 pulse(0 {vdd} 0 200p 200p {tclk / 2 - 200p} {tclk})
Rclk clk_s clk_pin 50
Xgate vss clk_pin vss vss vdd vdd clk sky130_fd_sc_hd__and2b_1
Vss vss 0 0

* sequencer outputs as after wake-up, S/H reset for four cycles
* The 64 outputs are read from cycle 9 on, the first edge after the cycle at
* which the sequencer raises ready.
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

.save v(clk_pin) v(y2) v(y1) v(y0) v(vdd) i(vdd) i(vrefp) i(vrefn)
* KLU and device bypass cut the run time by about a third against SPARSE
.options klu bypass=1
.tran 0.5n {cycles * tclk}


.control
set wr_singlescale
set wr_vecnames
run
rusage time

* power over the 64 output cycles
meas tran vsupply avg v(vdd) from=0 to=1n
meas tran idd avg i(vdd) from=225n to=1825n
meas tran irefp avg i(vrefp) from=225n to=1825n
meas tran irefn avg i(vrefn) from=225n to=1825n
let power_mw = -1e3 * (vsupply * idd + 1.2 * irefp + 0.6 * irefn)
print power_mw

* record for the post
let clk = v(clk_pin)
let y2 = v(y2)
let y1 = v(y1)
let y0 = v(y0)
wrdata dc_record.txt clk y2 y1 y0
* the netlist's own analysis is not run again in batch mode
quit
.endc

.end
