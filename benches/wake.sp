* CAYEF wake-up from power-down, ready time and first 64 outputs
* ------------------------------------------------------------------------------
* wake.sp   Supply ramp with pd high, release, ready and DC
* ------------------------------------------------------------------------------

.include ../spice/cayef.spice
.include ../spice/cayef_core.spice
.include ../spice/cayef_quantizer.spice
.include ../spice/cayef_sequencer.spice

.param xdc=0.17
.param tclk=25n cycles=120 tramp=200n trelease=300.3n

* supply ramp, references and input
Vdd  vdd 0 pwl(0 0 {tramp} {vdd})
Vss  vss 0 0
* references come up with the supply; refp ahead of vdd forward-biases the
* wells of the refp switches
Vrefp refp_s 0 pwl(0 0 {tramp} 1.2)
Rrefp refp_s refp 50
Vrefn refn_s 0 pwl(0 0 {tramp} 0.6)
Rrefn refn_s refn 50
Vinp inp_s 0 {0.9 + xdc / 2}
Rinp inp_s inp 50
Vinn inn_s 0 {0.9 - xdc / 2}
Rinn inn_s inn 50

* pd follows the supply up, then falls with a 200 ps edge
Vpd pd_s 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease + 200p} 0)
Rpd pd_s pd 50

* clock running throughout
Vclk clk_s 0 pulse(0 {vdd} 0 200p 200p {tclk / 2 - 200p} {tclk})
Rclk clk_s clk 50

* trim code 1000 from 50 ohm sources
Vtrim3 trim3_s 0 pwl(0 0 {tramp} {vdd})
Rtrim3 trim3_s trim3 50
Rtrim2 trim2 vss 50
Rtrim1 trim1 vss 50
Rtrim0 trim0 vss 50

Xdut clk pd inp inn refp refn trim3 trim2 trim1 trim0 y2 y1 y0 ready vdd vss cayef

* output loads
Xl2 y2 vss vss vdd vdd nc2 sky130_fd_sc_hd__inv_1
Xl1 y1 vss vss vdd vdd nc1 sky130_fd_sc_hd__inv_1
Xl0 y0 vss vss vdd vdd nc0 sky130_fd_sc_hd__inv_1
Xlr ready vss vss vdd vdd ncr sky130_fd_sc_hd__inv_1

.save v(clk) v(pd) v(ready) v(y2) v(y1) v(y0)
* KLU and device bypass cut the run time by about a third against SPARSE
.options klu bypass=1
.tran 0.5n {cycles * tclk}

.meas tran ready_s trig v(pd) val={vdd / 2} fall=1 targ v(ready) val={vdd / 2} rise=1
.meas tran ready_ns param='ready_s * 1e9'

.control
set wr_singlescale
set wr_vecnames
run
rusage time
let clk = v(clk)
let ready = v(ready)
let y2 = v(y2)
let y1 = v(y1)
let y0 = v(y0)
wrdata wake_record.txt clk ready y2 y1 y0
* the netlist's own analysis is not run again in batch mode
quit
.endc

.end
