* ------------------------------------------------------------------------------
* cayef_quantizer.spice   3-bit flash quantizer with DAC drivers
* ------------------------------------------------------------------------------
.subckt cayef_quantizer ckcmp ckreg p1d en refp refn vp vn
+ dhp0 dhp1 dhp2 dhp3 dhp4 dhp5 dhp6
+ dlp0 dlp1 dlp2 dlp3 dlp4 dlp5 dlp6
+ dhn0 dhn1 dhn2 dhn3 dhn4 dhn5 dhn6
+ dln0 dln1 dln2 dln3 dln4 dln5 dln6
+ y2 y1 y0 vcm vdd vss

* ladder
Xladder en refp refn t2 t4 t6 vcm t10 t12 t14 vdd vss cayef_ladder

* clock gating
* Gate every clock with en, so that no comparator, driver or register toggles in power-down
* when the clocks are left running.
Xgcmp ckcmp en vss vss vdd vdd clk  sky130_fd_sc_hd__and2_2   ; seven 4 um tails, about 40 fF
Xgdac p1d   en vss vss vdd vdd dac  sky130_fd_sc_hd__and2_4   ; 28 driver inputs, about 70 fF
Xgreg ckreg en vss vss vdd vdd reg  sky130_fd_sc_hd__and2_1   ; three flip-flop clocks

* comparators, threshold (k - 3) x 150 mV
Xc0 clk vp vn t2  t14 q0 q0_b vdd vss cayef_comparator
Xc1 clk vp vn t4  t12 q1 q1_b vdd vss cayef_comparator
Xc2 clk vp vn t6  t10 q2 q2_b vdd vss cayef_comparator
Xc3 clk vp vn vcm vcm q3 q3_b vdd vss cayef_comparator
Xc4 clk vp vn t10 t6  q4 q4_b vdd vss cayef_comparator
Xc5 clk vp vn t12 t4  q5 q5_b vdd vss cayef_comparator
Xc6 clk vp vn t14 t2  q6 q6_b vdd vss cayef_comparator

* DAC drivers
* Drive strength 1 throughout, each output sees one 2 to 4 um switch gate and its wire.
Xhp0 dac q0   vss vss vdd vdd dhp0 sky130_fd_sc_hd__nand2_1
Xhp1 dac q1   vss vss vdd vdd dhp1 sky130_fd_sc_hd__nand2_1
Xhp2 dac q2   vss vss vdd vdd dhp2 sky130_fd_sc_hd__nand2_1
Xhp3 dac q3   vss vss vdd vdd dhp3 sky130_fd_sc_hd__nand2_1
Xhp4 dac q4   vss vss vdd vdd dhp4 sky130_fd_sc_hd__nand2_1
Xhp5 dac q5   vss vss vdd vdd dhp5 sky130_fd_sc_hd__nand2_1
Xhp6 dac q6   vss vss vdd vdd dhp6 sky130_fd_sc_hd__nand2_1

Xlp0 dac q0_b vss vss vdd vdd dlp0 sky130_fd_sc_hd__and2_1
Xlp1 dac q1_b vss vss vdd vdd dlp1 sky130_fd_sc_hd__and2_1
Xlp2 dac q2_b vss vss vdd vdd dlp2 sky130_fd_sc_hd__and2_1
Xlp3 dac q3_b vss vss vdd vdd dlp3 sky130_fd_sc_hd__and2_1
Xlp4 dac q4_b vss vss vdd vdd dlp4 sky130_fd_sc_hd__and2_1
Xlp5 dac q5_b vss vss vdd vdd dlp5 sky130_fd_sc_hd__and2_1
Xlp6 dac q6_b vss vss vdd vdd dlp6 sky130_fd_sc_hd__and2_1

Xhn0 dac q0_b vss vss vdd vdd dhn0 sky130_fd_sc_hd__nand2_1
Xhn1 dac q1_b vss vss vdd vdd dhn1 sky130_fd_sc_hd__nand2_1
Xhn2 dac q2_b vss vss vdd vdd dhn2 sky130_fd_sc_hd__nand2_1
Xhn3 dac q3_b vss vss vdd vdd dhn3 sky130_fd_sc_hd__nand2_1
Xhn4 dac q4_b vss vss vdd vdd dhn4 sky130_fd_sc_hd__nand2_1
Xhn5 dac q5_b vss vss vdd vdd dhn5 sky130_fd_sc_hd__nand2_1
Xhn6 dac q6_b vss vss vdd vdd dhn6 sky130_fd_sc_hd__nand2_1

Xln0 dac q0   vss vss vdd vdd dln0 sky130_fd_sc_hd__and2_1
Xln1 dac q1   vss vss vdd vdd dln1 sky130_fd_sc_hd__and2_1
Xln2 dac q2   vss vss vdd vdd dln2 sky130_fd_sc_hd__and2_1
Xln3 dac q3   vss vss vdd vdd dln3 sky130_fd_sc_hd__and2_1
Xln4 dac q4   vss vss vdd vdd dln4 sky130_fd_sc_hd__and2_1
Xln5 dac q5   vss vss vdd vdd dln5 sky130_fd_sc_hd__and2_1
Xln6 dac q6   vss vss vdd vdd dln6 sky130_fd_sc_hd__and2_1

* ones counter
* Counting the ones rather than decoding the thermometer code keeps y equal to the DAC level
* when a bubble occurs.
Xfa0 q0 q1 q2   vss vss vdd vdd c0 s0 sky130_fd_sc_hd__fa_1
Xfa1 q3 q4 q5   vss vss vdd vdd c1 s1 sky130_fd_sc_hd__fa_1
Xfa2 s0 s1 q6   vss vss vdd vdd c2 d0 sky130_fd_sc_hd__fa_1
Xfa3 c0 c1 c2   vss vss vdd vdd d2 d1 sky130_fd_sc_hd__fa_1

* output register
Xr0 reg d0 en vss vss vdd vdd y0 sky130_fd_sc_hd__dfrtp_1
Xr1 reg d1 en vss vss vdd vdd y1 sky130_fd_sc_hd__dfrtp_1
Xr2 reg d2 en vss vss vdd vdd y2 sky130_fd_sc_hd__dfrtp_1

.ends cayef_quantizer
