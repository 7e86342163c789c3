* ------------------------------------------------------------------------------
* cayef_ladder.spice   Reference ladder with power-down switches
* ------------------------------------------------------------------------------
.subckt cayef_ladder en refp refn t2 t4 t6 t8 t10 t12 t14 vdd vss

* enable inverter
XM1  en_b en   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; drives two switch gates only
XM2  en_b en   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; on in power-down, so minimum length is safe

* power-down switches
* One switch sits at each end, so their drops cancel at t8 to first order.
XM3  t0   en   refn vss  sky130_fd_pr__nfet_01v8 w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58   ; about 350 ohm like XM4, 3.3 mV against 37.5 mV per segment
XM4  t16  en_b refp refp sky130_fd_pr__pfet_01v8 w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58   ; about 350 ohm, l 0.35 to hold vdd - refp in power-down

* sixteen 4 kohm segments
XR1  t0  t1  vss sky130_fd_pr__res_high_po_0p69 l=7.5   ; 4 kohm, 64 kohm in all
XR2  t1  t2  vss sky130_fd_pr__res_high_po_0p69 l=7.5
XR3  t2  t3  vss sky130_fd_pr__res_high_po_0p69 l=7.5
XR4  t3  t4  vss sky130_fd_pr__res_high_po_0p69 l=7.5
XR5  t4  t5  vss sky130_fd_pr__res_high_po_0p69 l=7.5
XR6  t5  t6  vss sky130_fd_pr__res_high_po_0p69 l=7.5
XR7  t6  t7  vss sky130_fd_pr__res_high_po_0p69 l=7.5
XR8  t7  t8  vss sky130_fd_pr__res_high_po_0p69 l=7.5
XR9  t8  t9  vss sky130_fd_pr__res_high_po_0p69 l=7.5
XR10 t9  t10 vss sky130_fd_pr__res_high_po_0p69 l=7.5
XR11 t10 t11 vss sky130_fd_pr__res_high_po_0p69 l=7.5
XR12 t11 t12 vss sky130_fd_pr__res_high_po_0p69 l=7.5
XR13 t12 t13 vss sky130_fd_pr__res_high_po_0p69 l=7.5
XR14 t13 t14 vss sky130_fd_pr__res_high_po_0p69 l=7.5
XR15 t14 t15 vss sky130_fd_pr__res_high_po_0p69 l=7.5
XR16 t15 t16 vss sky130_fd_pr__res_high_po_0p69 l=7.5

* tap decoupling
XC2  t2  vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; 0.5 pF, 3.5 ns with the tap resistance
XC4  t4  vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC6  t6  vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC10 t10 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC12 t12 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC14 t14 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC8  t8  vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32   ; 2 pF for the CMFB charge, 33 ns with 16 kohm

.ends cayef_ladder
