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
* Every clock is gated with en, so that no comparator, driver or register toggles in
* power-down when the clocks are left running. Each gate is a NAND2 and an inverter.
XMGC1 clk_b    ckcmp gate_clk vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58    ; stacked pair, drives the 8 um output stage
XMGC2 gate_clk en    vss      vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58    ; same as XMGC1
XMGC3 clk_b    ckcmp vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58    ; 1 um, as strong as the nfet stack
XMGC4 clk_b    en    vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58    ; same as XMGC3
XMGC5 clk      clk_b vss      vss sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58    ; seven 4 um tails and their precharge, about 70 fF
XMGC6 clk      clk_b vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=6    l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58 ps=13.16   ; 0.23 ns edge into the tails at ss_cold, off in power-down
XMGD1 dac_b    p1d   gate_dac vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58    ; stacked pair
XMGD2 gate_dac en    vss      vss sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58    ; static, wide to shorten the stack
XMGD3 dac_b    p1d   vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58    ; drives the 3.5 um output nfet
XMGD4 dac_b    en    vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58    ; same as XMGD3
XMGD5 dac      dac_b vss      vss sky130_fd_pr__nfet_01v8     w=3.5  l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58    ; 14 driver pull-ups and the shared foot, about 70 fF
XMGD6 dac      dac_b vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=8    l=0.15 nf=2 ad=1.16  as=2.32  pd=8.58 ps=17.16   ; dac 0.2 ns after p1d at ss_cold, off in power-down
XMGR1 reg_b    ckreg gate_reg vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; stacked pair, minimum
XMGR2 gate_reg en    vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; same as XMGR1
XMGR3 reg_b    ckreg vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; minimum
XMGR4 reg_b    en    vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; same as XMGR3
XMGR5 reg      reg_b vss      vss sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88    ; three flip-flop clocks, as the kit and2_1
XMGR6 reg      reg_b vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58    ; as the kit and2_1, off in power-down

* comparators, threshold (k - 3) x 150 mV
Xc0 clk vp vn t2  t14 q0 q0_b vdd vss cayef_comparator
Xc1 clk vp vn t4  t12 q1 q1_b vdd vss cayef_comparator
Xc2 clk vp vn t6  t10 q2 q2_b vdd vss cayef_comparator
Xc3 clk vp vn vcm vcm q3 q3_b vdd vss cayef_comparator
Xc4 clk vp vn t10 t6  q4 q4_b vdd vss cayef_comparator
Xc5 clk vp vn t12 t4  q5 q5_b vdd vss cayef_comparator
Xc6 clk vp vn t14 t2  q6 q6_b vdd vss cayef_comparator

* DAC drivers
* dhp_k = NAND(dac, q_k) and dhn_k = NAND(dac, q_k_b) share one foot transistor on dac.
* The logic stays exact, and as q_k and q_k_b are complementary the foot carries one path
* of each unit. dln_k and dlp_k are the inverses, so a unit takes ten devices.
XMFOOT dac_foot dac vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16   ; 7 x 1.3 um, one path of each unit

* unit 0
XMHP0N  dhp0 q0   dac_foot vss sky130_fd_pr__nfet_01v8     w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18   ; in series with the foot, into the 3 um refp switch gate and its wire
XMHP0P1 dhp0 dac  vdd      vdd sky130_fd_pr__pfet_01v8     w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; on whenever dac is low, so standard vt is safe in power-down
XMHP0P2 dhp0 q0   vdd      vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; parallel to XMHP0P1, which holds its drain at vdd in power-down
XMHN0N  dhn0 q0_b dac_foot vss sky130_fd_pr__nfet_01v8     w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18   ; as XMHP0N
XMHN0P1 dhn0 dac  vdd      vdd sky130_fd_pr__pfet_01v8     w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as XMHP0P1
XMHN0P2 dhn0 q0_b vdd      vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMHP0P2
XMLN0N  dln0 dhp0 vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; 1 um refn switch gate and its wire
XMLN0P  dln0 dhp0 vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; hvt, off in power-down
XMLP0N  dlp0 dhn0 vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMLN0N
XMLP0P  dlp0 dhn0 vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; as XMLN0P

* unit 1
XMHP1N  dhp1 q1   dac_foot vss sky130_fd_pr__nfet_01v8     w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18   ; as XMHP0N
XMHP1P1 dhp1 dac  vdd      vdd sky130_fd_pr__pfet_01v8     w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as XMHP0P1
XMHP1P2 dhp1 q1   vdd      vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMHP0P2
XMHN1N  dhn1 q1_b dac_foot vss sky130_fd_pr__nfet_01v8     w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18   ; as XMHP0N
XMHN1P1 dhn1 dac  vdd      vdd sky130_fd_pr__pfet_01v8     w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as XMHP0P1
XMHN1P2 dhn1 q1_b vdd      vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMHP0P2
XMLN1N  dln1 dhp1 vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMLN0N
XMLN1P  dln1 dhp1 vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; as XMLN0P
XMLP1N  dlp1 dhn1 vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMLN0N
XMLP1P  dlp1 dhn1 vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; as XMLN0P

* unit 2
XMHP2N  dhp2 q2   dac_foot vss sky130_fd_pr__nfet_01v8     w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18   ; as XMHP0N
XMHP2P1 dhp2 dac  vdd      vdd sky130_fd_pr__pfet_01v8     w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as XMHP0P1
XMHP2P2 dhp2 q2   vdd      vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMHP0P2
XMHN2N  dhn2 q2_b dac_foot vss sky130_fd_pr__nfet_01v8     w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18   ; as XMHP0N
XMHN2P1 dhn2 dac  vdd      vdd sky130_fd_pr__pfet_01v8     w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as XMHP0P1
XMHN2P2 dhn2 q2_b vdd      vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMHP0P2
XMLN2N  dln2 dhp2 vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMLN0N
XMLN2P  dln2 dhp2 vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; as XMLN0P
XMLP2N  dlp2 dhn2 vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMLN0N
XMLP2P  dlp2 dhn2 vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; as XMLN0P

* unit 3
XMHP3N  dhp3 q3   dac_foot vss sky130_fd_pr__nfet_01v8     w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18   ; as XMHP0N
XMHP3P1 dhp3 dac  vdd      vdd sky130_fd_pr__pfet_01v8     w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as XMHP0P1
XMHP3P2 dhp3 q3   vdd      vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMHP0P2
XMHN3N  dhn3 q3_b dac_foot vss sky130_fd_pr__nfet_01v8     w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18   ; as XMHP0N
XMHN3P1 dhn3 dac  vdd      vdd sky130_fd_pr__pfet_01v8     w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as XMHP0P1
XMHN3P2 dhn3 q3_b vdd      vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMHP0P2
XMLN3N  dln3 dhp3 vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMLN0N
XMLN3P  dln3 dhp3 vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; as XMLN0P
XMLP3N  dlp3 dhn3 vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMLN0N
XMLP3P  dlp3 dhn3 vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; as XMLN0P

* unit 4
XMHP4N  dhp4 q4   dac_foot vss sky130_fd_pr__nfet_01v8     w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18   ; as XMHP0N
XMHP4P1 dhp4 dac  vdd      vdd sky130_fd_pr__pfet_01v8     w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as XMHP0P1
XMHP4P2 dhp4 q4   vdd      vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMHP0P2
XMHN4N  dhn4 q4_b dac_foot vss sky130_fd_pr__nfet_01v8     w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18   ; as XMHP0N
XMHN4P1 dhn4 dac  vdd      vdd sky130_fd_pr__pfet_01v8     w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as XMHP0P1
XMHN4P2 dhn4 q4_b vdd      vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMHP0P2
XMLN4N  dln4 dhp4 vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMLN0N
XMLN4P  dln4 dhp4 vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; as XMLN0P
XMLP4N  dlp4 dhn4 vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMLN0N
XMLP4P  dlp4 dhn4 vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; as XMLN0P

* unit 5
XMHP5N  dhp5 q5   dac_foot vss sky130_fd_pr__nfet_01v8     w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18   ; as XMHP0N
XMHP5P1 dhp5 dac  vdd      vdd sky130_fd_pr__pfet_01v8     w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as XMHP0P1
XMHP5P2 dhp5 q5   vdd      vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMHP0P2
XMHN5N  dhn5 q5_b dac_foot vss sky130_fd_pr__nfet_01v8     w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18   ; as XMHP0N
XMHN5P1 dhn5 dac  vdd      vdd sky130_fd_pr__pfet_01v8     w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as XMHP0P1
XMHN5P2 dhn5 q5_b vdd      vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMHP0P2
XMLN5N  dln5 dhp5 vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMLN0N
XMLN5P  dln5 dhp5 vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; as XMLN0P
XMLP5N  dlp5 dhn5 vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMLN0N
XMLP5P  dlp5 dhn5 vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; as XMLN0P

* unit 6
XMHP6N  dhp6 q6   dac_foot vss sky130_fd_pr__nfet_01v8     w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18   ; as XMHP0N
XMHP6P1 dhp6 dac  vdd      vdd sky130_fd_pr__pfet_01v8     w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as XMHP0P1
XMHP6P2 dhp6 q6   vdd      vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMHP0P2
XMHN6N  dhn6 q6_b dac_foot vss sky130_fd_pr__nfet_01v8     w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18   ; as XMHP0N
XMHN6P1 dhn6 dac  vdd      vdd sky130_fd_pr__pfet_01v8     w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as XMHP0P1
XMHN6P2 dhn6 q6_b vdd      vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMHP0P2
XMLN6N  dln6 dhp6 vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMLN0N
XMLN6P  dln6 dhp6 vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; as XMLN0P
XMLP6N  dlp6 dhn6 vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; as XMLN0N
XMLP6P  dlp6 dhn6 vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; as XMLN0P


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
