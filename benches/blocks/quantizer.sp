* quantizer block testbench
* ------------------------------------------------------------------------------
* quantizer.sp   Flash quantizer trip points, ladder and standby
* ------------------------------------------------------------------------------

.include ../../spice/cayef_quantizer.spice

* Tighten the truncation error tolerance, because at the default a single time step can
* span the comparator tail discharge and leave the latch to resolve on numerical noise.
.options klu trtol=1

* ramp of ncycles samples, then power-down
.param period = 25n
.param ncycles = 320
.param tramp = {ncycles*period}
.param tdown = {tramp + 2*period}

* supply and reference
Vdd   vdd   0      {vdd}
Vrefp refp_s 0     1.2
Rrefp refp_s refp  50
Vrefn refn_s 0     0.6
Rrefn refn_s refn  50

* clocks, time 0 is the start of phase 2
Vckcmp ckcmp_s 0 pulse(0 {vdd} 12.5n 0.2n 0.2n 13n   {period})
Rckcmp ckcmp_s ckcmp 50
Vp1d   p1d_s   0 pulse(0 {vdd} 14.2n 0.2n 0.2n 11n   {period})
Rp1d   p1d_s   p1d   50
Vckreg ckreg_s 0 pulse(0 {vdd} 24.9n 0.2n 0.2n 12.3n {period})
Rckreg ckreg_s ckreg 50
Ven    en_s    0 pwl(0 {vdd} {tdown} {vdd} {tdown+0.2n} 0)
Ren    en_s    en    50

* differential input ramp, -0.6 V to +0.6 V
Vvp vp_s 0 pwl(0 0.6 {tramp} 1.2)
Rvp vp_s vp 50
Vvn vn_s 0 pwl(0 1.2 {tramp} 0.6)
Rvn vn_s vn 50

Xq ckcmp ckreg p1d en refp refn vp vn
+ dhp0 dhp1 dhp2 dhp3 dhp4 dhp5 dhp6
+ dlp0 dlp1 dlp2 dlp3 dlp4 dlp5 dlp6
+ dhn0 dhn1 dhn2 dhn3 dhn4 dhn5 dhn6
+ dln0 dln1 dln2 dln3 dln4 dln5 dln6
+ y2 y1 y0 vcm vdd 0 cayef_quantizer

* DAC switch gates
XLhp0 refp dhp0 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLhp1 refp dhp1 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLhp2 refp dhp2 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLhp3 refp dhp3 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLhp4 refp dhp4 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLhp5 refp dhp5 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLhp6 refp dhp6 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLhn0 refp dhn0 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLhn1 refp dhn1 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLhn2 refp dhn2 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLhn3 refp dhn3 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLhn4 refp dhn4 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLhn5 refp dhn5 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLhn6 refp dhn6 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLlp0 refn dlp0 refn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLlp1 refn dlp1 refn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLlp2 refn dlp2 refn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLlp3 refn dlp3 refn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLlp4 refn dlp4 refn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLlp5 refn dlp5 refn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLlp6 refn dlp6 refn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLln0 refn dln0 refn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLln1 refn dln1 refn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLln2 refn dln2 refn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLln3 refn dln3 refn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLln4 refn dln4 refn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLln5 refn dln5 refn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLln6 refn dln6 refn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output code load
XLy0 y0 0 0 vdd vdd y0_load sky130_fd_sc_hd__inv_1
XLy1 y1 0 0 vdd vdd y1_load sky130_fd_sc_hd__inv_1
XLy2 y2 0 0 vdd vdd y2_load sky130_fd_sc_hd__inv_1

.tran 1n {tdown + 24*period}

.control
save v(vp_s) v(vn_s) v(ckcmp) v(en) v(vcm) v(y0) v(y1) v(y2) i(Vdd) i(Vrefp) i(Vrefn)
+ v(xq.q0) v(xq.q1) v(xq.q2) v(xq.q3) v(xq.q4) v(xq.q5) v(xq.q6)
run

* timing read back from the stimulus
let vhalf = 0.5*vecmax(v(ckcmp))
meas tran tdown when v(en)=$&vhalf fall=1
let tramp = tdown - 50e-9
let halfstep = 0.6/(tramp/25e-9)

* ladder and supply while enabled
meas tran iref avg i(Vrefp) from=1e-6 to=$&tramp
meas tran ivdd avg i(Vdd) from=1e-6 to=$&tramp
meas tran vcm_v avg v(vcm) from=1e-6 to=$&tramp
let ladder_current_ua = -1e6*iref
let active_current_ua = -1e6*ivdd
echo "ladder_current_ua = $&ladder_current_ua"
echo "active_current_ua = $&active_current_ua"
echo "vcm_v = $&vcm_v"

* output code at both ends of the ramp
let code = 4*v(y2)/(2*vhalf) + 2*v(y1)/(2*vhalf) + v(y0)/(2*vhalf)
meas tran code_first find code at=1e-6
meas tran code_last find code at=$&tramp
echo "code_first = $&code_first"
echo "code_last = $&code_last"

* trip points and decision times
let worst_error = 0
let worst_decision = 0
let k = 0
while k < 7
  meas tran tq when v(xq.q$&k)=$&vhalf rise=last
  meas tran vpk find v(vp_s) at=$&tq
  meas tran vnk find v(vn_s) at=$&tq
  let error = 1000*(vpk - vnk - halfstep - (k - 3)*0.15)
  let fire = 12.6e-9 + 25e-9*floor((tq - 12.6e-9)/25e-9)
  let decision = 1e9*(tq - fire)
  echo "trip_error_mv_$&k = $&error"
  echo "decision_ns_$&k = $&decision"
  if abs(error) > worst_error
    let worst_error = abs(error)
  end
  if decision > worst_decision
    let worst_decision = decision
  end
  let k = k + 1
end
echo "trip_error_worst_mv = $&worst_error"
echo "decision_worst_ns = $&worst_decision"

* power-down with the clocks running
let from = tdown + 12*25e-9
let to = tdown + 24*25e-9
meas tran ipd avg i(Vdd) from=$&from to=$&to
meas tran ipdp avg i(Vrefp) from=$&from to=$&to
meas tran ipdn avg i(Vrefn) from=$&from to=$&to
let standby_vdd_ua = -1e6*ipd
let standby_ref_ua = -1e6*(ipdp + ipdn)
let standby_ladder_na = -1e9*ipdp
echo "standby_vdd_ua = $&standby_vdd_ua"
echo "standby_ref_ua = $&standby_ref_ua"
echo "standby_ladder_na = $&standby_ladder_na"
.endc

.end
