* CAYEF power-down current with the clock running
* ------------------------------------------------------------------------------
* standby.sp   Supply and reference current in power-down
* ------------------------------------------------------------------------------

.include ../spice/cayef.spice
.include ../spice/cayef_core.spice
.include ../spice/cayef_quantizer.spice
.include ../spice/cayef_sequencer.spice

.param tclk=25n cycles=48 tramp=100n tfrom=200n

* supply ramp with pd high, as the datasheet asks
Vdd  vdd 0 pwl(0 0 {tramp} {vdd})
Vss  vss 0 0
* references come up with the supply; refp ahead of vdd forward-biases the
* wells of the refp switches
Vrefp refp_s 0 pwl(0 0 {tramp} 1.2)
Rrefp refp_s refp 50
Vrefn refn_s 0 pwl(0 0 {tramp} 0.6)
Rrefn refn_s refn 50
Vinp inp_s 0 0.9
Rinp inp_s inp 50
Vinn inn_s 0 0.9
Rinn inn_s inn 50
Vpd pd_s 0 pwl(0 0 {tramp} {vdd})
Rpd pd_s pd 50

* 40 MHz clock running
Vclk clk_s 0 pulse(0 {vdd} 0 200p 200p {tclk / 2 - 200p} {tclk})
Rclk clk_s clk 50

Vtrim3 trim3_s 0 pwl(0 0 {tramp} {vdd})
Rtrim3 trim3_s trim3 50
Rtrim2 trim2 vss 50
Rtrim1 trim1 vss 50
Rtrim0 trim0 vss 50

Xdut clk pd inp inn refp refn trim3 trim2 trim1 trim0 y2 y1 y0 ready vdd vss cayef

Xl2 y2 vss vss vdd vdd nc2 sky130_fd_sc_hd__inv_1
Xl1 y1 vss vss vdd vdd nc1 sky130_fd_sc_hd__inv_1
Xl0 y0 vss vss vdd vdd nc0 sky130_fd_sc_hd__inv_1
Xlr ready vss vss vdd vdd ncr sky130_fd_sc_hd__inv_1

.save i(vdd) i(vrefp) i(vrefn)
* KLU and device bypass cut the run time by about a third against SPARSE
.options klu bypass=1
.tran 100p {cycles * tclk}

* 40 cycles after the ramp has settled
.meas tran idd avg i(vdd) from={tfrom} to={cycles * tclk}
.meas tran irefp avg i(vrefp) from={tfrom} to={cycles * tclk}
.meas tran irefn avg i(vrefn) from={tfrom} to={cycles * tclk}
.meas tran idd_ua param='1e6 * (abs(idd) + abs(irefp) + abs(irefn))'

.end
