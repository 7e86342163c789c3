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

* DAC switch gates, pfet_01v8 W 3 at refp and nfet_01v8 W 1 at refn as in cayef_array.
* Each line also gets an estimated 10 fF for about 100 um of route to the switch row.
XLhp0 refp dhp0 refp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLhn0 refp dhn0 refp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLhp1 refp dhp1 refp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLhn1 refp dhn1 refp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLhp2 refp dhp2 refp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLhn2 refp dhn2 refp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLhp3 refp dhp3 refp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLhn3 refp dhn3 refp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLhp4 refp dhp4 refp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLhn4 refp dhn4 refp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLhp5 refp dhp5 refp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLhn5 refp dhn5 refp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLhp6 refp dhp6 refp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLhn6 refp dhn6 refp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLlp0 refn dlp0 refn 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLln0 refn dln0 refn 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLlp1 refn dlp1 refn 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLln1 refn dln1 refn 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLlp2 refn dlp2 refn 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLln2 refn dln2 refn 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLlp3 refn dlp3 refn 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLln3 refn dln3 refn 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLlp4 refn dlp4 refn 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLln4 refn dln4 refn 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLlp5 refn dlp5 refn 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLln5 refn dln5 refn 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLlp6 refn dlp6 refn 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLln6 refn dln6 refn 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWhp0 dhp0 0 10f
CWhn0 dhn0 0 10f
CWlp0 dlp0 0 10f
CWln0 dln0 0 10f
CWhp1 dhp1 0 10f
CWhn1 dhn1 0 10f
CWlp1 dlp1 0 10f
CWln1 dln1 0 10f
CWhp2 dhp2 0 10f
CWhn2 dhn2 0 10f
CWlp2 dlp2 0 10f
CWln2 dln2 0 10f
CWhp3 dhp3 0 10f
CWhn3 dhn3 0 10f
CWlp3 dlp3 0 10f
CWln3 dln3 0 10f
CWhp4 dhp4 0 10f
CWhn4 dhn4 0 10f
CWlp4 dlp4 0 10f
CWln4 dln4 0 10f
CWhp5 dhp5 0 10f
CWhn5 dhn5 0 10f
CWlp5 dlp5 0 10f
CWln5 dln5 0 10f
CWhp6 dhp6 0 10f
CWhn6 dhn6 0 10f
CWlp6 dlp6 0 10f
CWln6 dln6 0 10f

* output code load
XLy0 y0 0 0 vdd vdd y0_load sky130_fd_sc_hd__inv_1
XLy1 y1 0 0 vdd vdd y1_load sky130_fd_sc_hd__inv_1
XLy2 y2 0 0 vdd vdd y2_load sky130_fd_sc_hd__inv_1

.tran 1n {tdown + 24*period}

.control
save v(vp_s) v(vn_s) v(ckcmp) v(en) v(vcm) v(y0) v(y1) v(y2) i(Vdd) i(Vrefp) i(Vrefn)
+ v(xq.q0) v(xq.q1) v(xq.q2) v(xq.q3) v(xq.q4) v(xq.q5) v(xq.q6) v(p1d)
+ v(dhp0) v(dhp1) v(dhp2) v(dhp3) v(dhp4) v(dhp5) v(dhp6)
+ v(dlp0) v(dlp1) v(dlp2) v(dlp3) v(dlp4) v(dlp5) v(dlp6)
+ v(dhn0) v(dhn1) v(dhn2) v(dhn3) v(dhn4) v(dhn5) v(dhn6)
+ v(dln0) v(dln1) v(dln2) v(dln3) v(dln4) v(dln5) v(dln6)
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

* DAC drivers
* Four phase-1 instants midway between thresholds (codes 1, 3, 5 and 6). With
* comparator k high, dhp_k and dln_k are asserted, else dhn_k and dlp_k, and
* nothing is asserted 15 ns earlier while p1d is low.
let vlow = 0.1*2*vhalf
let vhigh = 0.9*2*vhalf
let dac_errors = 0
let dac_on_delay = 0
let dac_off_delay = 0
let dac_edge = 0
foreach instant 1.52e-6 3.52e-6 5.52e-6 6.52e-6
  let before = $instant - 15e-9
  meas tran enable_rise when v(p1d)=$&vhalf rise=1 td=$&before
  meas tran enable_fall when v(p1d)=$&vhalf fall=1 td=$instant
  let k = 0
  while k < 7
    meas tran q find v(xq.q$&k) at=$instant
    meas tran hp find v(dhp$&k) at=$instant
    meas tran lp find v(dlp$&k) at=$instant
    meas tran hn find v(dhn$&k) at=$instant
    meas tran ln find v(dln$&k) at=$instant
    let dac_errors = dac_errors + ((hp lt vhalf) ne (q gt vhalf)) + ((ln gt vhalf) ne (q gt vhalf))
    let dac_errors = dac_errors + ((hn lt vhalf) ne (q lt vhalf)) + ((lp gt vhalf) ne (q lt vhalf))
    meas tran hp find v(dhp$&k) at=$&before
    meas tran lp find v(dlp$&k) at=$&before
    meas tran hn find v(dhn$&k) at=$&before
    meas tran ln find v(dln$&k) at=$&before
    let dac_errors = dac_errors + (hp lt vhalf) + (hn lt vhalf) + (lp gt vhalf) + (ln gt vhalf)
    if q gt vhalf
      meas tran on_h when v(dhp$&k)=$&vhalf fall=1 td=$&enable_rise
      meas tran on_l when v(dln$&k)=$&vhalf rise=1 td=$&enable_rise
      meas tran off_h when v(dhp$&k)=$&vhalf rise=1 td=$&enable_fall
      meas tran off_l when v(dln$&k)=$&vhalf fall=1 td=$&enable_fall
      meas tran edge_1 trig v(dhp$&k) val=$&vhigh fall=1 td=$&enable_rise targ v(dhp$&k) val=$&vlow fall=1 td=$&enable_rise
      meas tran edge_2 trig v(dln$&k) val=$&vlow rise=1 td=$&enable_rise targ v(dln$&k) val=$&vhigh rise=1 td=$&enable_rise
      meas tran edge_3 trig v(dhp$&k) val=$&vlow rise=1 td=$&enable_fall targ v(dhp$&k) val=$&vhigh rise=1 td=$&enable_fall
      meas tran edge_4 trig v(dln$&k) val=$&vhigh fall=1 td=$&enable_fall targ v(dln$&k) val=$&vlow fall=1 td=$&enable_fall
    else
      meas tran on_h when v(dhn$&k)=$&vhalf fall=1 td=$&enable_rise
      meas tran on_l when v(dlp$&k)=$&vhalf rise=1 td=$&enable_rise
      meas tran off_h when v(dhn$&k)=$&vhalf rise=1 td=$&enable_fall
      meas tran off_l when v(dlp$&k)=$&vhalf fall=1 td=$&enable_fall
      meas tran edge_1 trig v(dhn$&k) val=$&vhigh fall=1 td=$&enable_rise targ v(dhn$&k) val=$&vlow fall=1 td=$&enable_rise
      meas tran edge_2 trig v(dlp$&k) val=$&vlow rise=1 td=$&enable_rise targ v(dlp$&k) val=$&vhigh rise=1 td=$&enable_rise
      meas tran edge_3 trig v(dhn$&k) val=$&vlow rise=1 td=$&enable_fall targ v(dhn$&k) val=$&vhigh rise=1 td=$&enable_fall
      meas tran edge_4 trig v(dlp$&k) val=$&vhigh fall=1 td=$&enable_fall targ v(dlp$&k) val=$&vlow fall=1 td=$&enable_fall
    end
    let on_delay = ((on_h gt on_l)*on_h + (on_h le on_l)*on_l) - enable_rise
    let off_delay = ((off_h gt off_l)*off_h + (off_h le off_l)*off_l) - enable_fall
    let dac_on_delay = (on_delay gt dac_on_delay)*on_delay + (on_delay le dac_on_delay)*dac_on_delay
    let dac_off_delay = (off_delay gt dac_off_delay)*off_delay + (off_delay le dac_off_delay)*dac_off_delay
    let edge = (edge_1 gt edge_2)*edge_1 + (edge_1 le edge_2)*edge_2
    let edge = (edge_3 gt edge)*edge_3 + (edge_3 le edge)*edge
    let edge = (edge_4 gt edge)*edge_4 + (edge_4 le edge)*edge
    let dac_edge = (edge gt dac_edge)*edge + (edge le dac_edge)*dac_edge
    let k = k + 1
  end
end
let dac_on_delay_ns = 1e9*dac_on_delay
let dac_off_delay_ns = 1e9*dac_off_delay
let dac_edge_ns = 1e9*dac_edge
echo "dac_errors = $&dac_errors"
echo "dac_on_delay_ns = $&dac_on_delay_ns"
echo "dac_off_delay_ns = $&dac_off_delay_ns"
echo "dac_edge_ns = $&dac_edge_ns"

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

* every DAC switch open in power-down
let late = tdown + 20*25e-9
let off_errors = 0
let k = 0
while k < 7
  meas tran hp find v(dhp$&k) at=$&late
  meas tran lp find v(dlp$&k) at=$&late
  meas tran hn find v(dhn$&k) at=$&late
  meas tran ln find v(dln$&k) at=$&late
  let off_errors = off_errors + (hp lt vhalf) + (hn lt vhalf) + (lp gt vhalf) + (ln gt vhalf)
  let k = k + 1
end
echo "standby_dac_errors = $&off_errors"
.endc

.end
