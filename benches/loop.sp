* CAYEF OTA loop gain with the switched-capacitor load
* ------------------------------------------------------------------------------
* loop.sp   Differential and CMFB loop gain of both stages
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply, references and input
* ------------------------------------------------------------------------------

Vdd    vdd    0      {vdd}

Vrefp  refp_src 0    1.2
Rrefp  refp_src refp 50
Vrefn  refn_src 0    0.6
Rrefn  refn_src refn 50

Vinp   inp_src 0     0.9
Rinp   inp_src inp   50
Vinn   inn_src 0     0.9
Rinn   inn_src inn   50

Xladder vdd refp refn t2 t4 t6 vcm t10 t12 t14 vdd 0 cayef_ladder

* ------------------------------------------------------------------------------
* Network select
* ------------------------------------------------------------------------------

* Node ne is high in the E-stage network (phase 1) and nv in the V-stage
* network (phase 2). Bank A is the active CE bank, its top plate is on in both,
* and bank B is off. The DAC holds code 4 in phase 1.
Vne    ne     0      {vdd}
Vnv    nv     0      0
Vhi    hi     0      {vdd}

* ------------------------------------------------------------------------------
* Bias, OTAs and array
* ------------------------------------------------------------------------------

Xbias  vdd    ib1    ib2    vdd    0      cayef_bias

Xota1  g1p    g1n    vop    von    ib1    vcm    ne     nv     nv     ne     0      vdd    0    cayef_ota
Xota2  g2p    g2n    eop    eon    ib2    vcm    ne     nv     nv     ne     0      vdd    0    cayef_ota
Xdamp1 vop    von    ne     vdd    0      cayef_damper
Xdamp2 eop    eon    nv     vdd    0      cayef_damper

Xarray inp inn s1p s1n vop von s2p s2n eop eon refp refn
+ hi hi hi hi nv nv nv   ne ne ne ne 0 0 0
+ nv nv nv nv hi hi hi   0 0 0 0 ne ne ne
+ ne nv nv ne ne nv nv ne
+ hi 0 ne nv nv ne
+ 0 hi 0 hi 0 hi
+ hi 0 0 0 vdd 0 cayef_array

* ------------------------------------------------------------------------------
* Comparator inputs on the V lines
* ------------------------------------------------------------------------------

Xcmp0  0 vop von vcm vcm q0 qb0 vdd 0 cayef_comparator
Xcmp1  0 vop von t10 t6  q1 qb1 vdd 0 cayef_comparator
Xcmp2  0 vop von t6  t10 q2 qb2 vdd 0 cayef_comparator
Xcmp3  0 vop von t12 t4  q3 qb3 vdd 0 cayef_comparator
Xcmp4  0 vop von t4  t12 q4 qb4 vdd 0 cayef_comparator
Xcmp5  0 vop von t14 t2  q5 qb5 vdd 0 cayef_comparator
Xcmp6  0 vop von t2  t14 q6 qb6 vdd 0 cayef_comparator

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* The summing nodes have no DC path, so the operating point is the autozero
* state: 1 GH inductors tie each summing node to the output of its own side,
* hold the outputs at 0.9 V and tie each CMFB control node to its sink
* reference vbn. They are open above a few kHz, and the sweep starts at 10 kHz.
* The S/H reset is off, so the start amplifier of each OTA is idle.
Vcmdc  cmdc   0      0.9
L1p    vop    s1p    1e9
L1n    von    s1n    1e9
L2p    eop    s2p    1e9
L2n    eon    s2n    1e9
L1op   vop    cmdc   1e9
L1on   von    cmdc   1e9
L2op   eop    cmdc   1e9
L2on   eon    cmdc   1e9
L1c    xota1.cmfb xota1.vbn 1e9
L2c    xota2.cmfb xota2.vbn 1e9

* ------------------------------------------------------------------------------
* Loop breaks
* ------------------------------------------------------------------------------

* Differential loop, Middlebrook double injection at the OTA input gates.
* Each source sits between a summing node and its gate, so no load moves.
Vv1p   g1n    s1p    dc 0 ac 0
Vv1n   g1p    s1n    dc 0 ac 0 180
Ii1p   0      g1n    dc 0 ac 0
Ii1n   0      g1p    dc 0 ac 0 180
Vv2p   g2n    s2p    dc 0 ac 0
Vv2n   g2p    s2n    dc 0 ac 0 180
Ii2p   0      g2n    dc 0 ac 0
Ii2n   0      g2p    dc 0 ac 0 180

* CMFB loop, broken at the control node inside the OTA. One run drives the
* control node and reads the output common mode, the other drives the output
* common mode and reads the control node. The 1 F injection capacitors are
* left at 1e-21 F while not in use.
Vfc1   fc1    0      dc 0 ac 0
Cfc1   fc1    xota1.cmfb 1e-21
Vfo1   fo1    0      dc 0 ac 0
Cfo1p  fo1    vop    1e-21
Cfo1n  fo1    von    1e-21
Vfc2   fc2    0      dc 0 ac 0
Cfc2   fc2    xota2.cmfb 1e-21
Vfo2   fo2    0      dc 0 ac 0
Cfo2p  fo2    eop    1e-21
Cfo2n  fo2    eon    1e-21

.control
save v(s1p) v(s1n) v(g1p) v(g1n) v(s2p) v(s2n) v(g2p) v(g2n) v(vop) v(von) v(eop) v(eon) i(vv1p) i(vv1n) i(vv2p) i(vv2n) v(xota1.cmfb) v(xota2.cmfb) v(vdd)
op
let vsup = v(vdd)
set vsup = "$&vsup"

* V-stage network, phase 2
alter @vne[dc] = 0
alter @vnv[dc] = $vsup

alter @vv1p[acmag] = 0.5
alter @vv1n[acmag] = 0.5
ac dec 40 1e4 1e10
let vf = v(g1n) - v(g1p)
let vr = v(s1p) - v(s1n)
let tv = -vr / vf
alter @vv1p[acmag] = 0
alter @vv1n[acmag] = 0

alter @ii1p[acmag] = 0.5
alter @ii1n[acmag] = 0.5
ac dec 40 1e4 1e10
let ir = i(vv1p) - i(vv1n)
let ti = ir / (1 - ir)
alter @ii1p[acmag] = 0
alter @ii1n[acmag] = 0

alter @cfc1[capacitance] = 1
alter @vfc1[acmag] = 1
ac dec 40 1e4 1e10
let fwd = (v(vop) + v(von)) / 2 / v(xota1.cmfb)
alter @cfc1[capacitance] = 1e-21
alter @vfc1[acmag] = 0

alter @cfo1p[capacitance] = 1
alter @cfo1n[capacitance] = 1
alter @vfo1[acmag] = 1
ac dec 40 1e4 1e10
let ret = v(xota1.cmfb) / ((v(vop) + v(von)) / 2)
alter @cfo1p[capacitance] = 1e-21
alter @cfo1n[capacitance] = 1e-21
alter @vfo1[acmag] = 0

* E-stage network, phase 1
alter @vne[dc] = $vsup
alter @vnv[dc] = 0

alter @vv2p[acmag] = 0.5
alter @vv2n[acmag] = 0.5
ac dec 40 1e4 1e10
let vf = v(g2n) - v(g2p)
let vr = v(s2p) - v(s2n)
let tv = -vr / vf
alter @vv2p[acmag] = 0
alter @vv2n[acmag] = 0

alter @ii2p[acmag] = 0.5
alter @ii2n[acmag] = 0.5
ac dec 40 1e4 1e10
let ir = i(vv2p) - i(vv2n)
let ti = ir / (1 - ir)
alter @ii2p[acmag] = 0
alter @ii2n[acmag] = 0

alter @cfc2[capacitance] = 1
alter @vfc2[acmag] = 1
ac dec 40 1e4 1e10
let fwd = (v(eop) + v(eon)) / 2 / v(xota2.cmfb)
alter @cfc2[capacitance] = 1e-21
alter @vfc2[acmag] = 0

alter @cfo2p[capacitance] = 1
alter @cfo2n[capacitance] = 1
alter @vfo2[acmag] = 1
ac dec 40 1e4 1e10
let ret = v(xota2.cmfb) / ((v(eop) + v(eon)) / 2)
alter @cfo2p[capacitance] = 1e-21
alter @cfo2n[capacitance] = 1e-21
alter @vfo2[acmag] = 0

* OTA1 in unity gain on rst1, phase 1
alter @vv1p[acmag] = 0.5
alter @vv1n[acmag] = 0.5
ac dec 40 1e4 1e10
let vf = v(g1n) - v(g1p)
let vr = v(s1p) - v(s1n)
let tv = -vr / vf
alter @vv1p[acmag] = 0
alter @vv1n[acmag] = 0

alter @ii1p[acmag] = 0.5
alter @ii1n[acmag] = 0.5
ac dec 40 1e4 1e10
let ir = i(vv1p) - i(vv1n)
let ti = ir / (1 - ir)
alter @ii1p[acmag] = 0
alter @ii1n[acmag] = 0

* OTA2 in unity gain on rst2, phase 2
alter @vne[dc] = 0
alter @vnv[dc] = $vsup

alter @vv2p[acmag] = 0.5
alter @vv2n[acmag] = 0.5
ac dec 40 1e4 1e10
let vf = v(g2n) - v(g2p)
let vr = v(s2p) - v(s2n)
let tv = -vr / vf
alter @vv2p[acmag] = 0
alter @vv2n[acmag] = 0

alter @ii2p[acmag] = 0.5
alter @ii2n[acmag] = 0.5
ac dec 40 1e4 1e10
let ir = i(vv2p) - i(vv2n)
let ti = ir / (1 - ir)

* ------------------------------------------------------------------------------
* Loop gains and phase margins
* ------------------------------------------------------------------------------

let t_v = (ac1.tv * ac2.ti - 1) / (ac1.tv + ac2.ti + 2)
let t_cv = -ac3.fwd * ac4.ret
let t_e = (ac5.tv * ac6.ti - 1) / (ac5.tv + ac6.ti + 2)
let t_ce = -ac7.fwd * ac8.ret
let t_zv = (ac9.tv * ac10.ti - 1) / (ac9.tv + ac10.ti + 2)
let t_ze = (ac11.tv * ac12.ti - 1) / (ac11.tv + ac12.ti + 2)

let mag_v = db(t_v)
let mag_cv = db(t_cv)
let mag_e = db(t_e)
let mag_ce = db(t_ce)
let mag_zv = db(t_zv)
let mag_ze = db(t_ze)
let ph_v = 180 + cph(t_v) * 180 / pi
let ph_cv = 180 + cph(t_cv) * 180 / pi
let ph_e = 180 + cph(t_e) * 180 / pi
let ph_ce = 180 + cph(t_ce) * 180 / pi
let ph_zv = 180 + cph(t_zv) * 180 / pi
let ph_ze = 180 + cph(t_ze) * 180 / pi

meas ac pm_v_deg find ph_v when mag_v=0 fall=1
meas ac pm_e_deg find ph_e when mag_e=0 fall=1
meas ac cm_pm_v_deg find ph_cv when mag_cv=0 fall=1
meas ac cm_pm_e_deg find ph_ce when mag_ce=0 fall=1
meas ac az_pm_v_deg find ph_zv when mag_zv=0 fall=1
meas ac az_pm_e_deg find ph_ze when mag_ze=0 fall=1
meas ac f_az_v_hz when mag_zv=0 fall=1
meas ac f_az_e_hz when mag_ze=0 fall=1
meas ac f_v_hz when mag_v=0 fall=1
meas ac f_e_hz when mag_e=0 fall=1
meas ac f_cm_v_hz when mag_cv=0 fall=1
meas ac f_cm_e_hz when mag_ce=0 fall=1
meas ac t0_v_db find mag_v at=1e4
meas ac t0_e_db find mag_e at=1e4

let f_v_mhz = f_v_hz / 1e6
let f_e_mhz = f_e_hz / 1e6
let f_cm_v_mhz = f_cm_v_hz / 1e6
let f_cm_e_mhz = f_cm_e_hz / 1e6
let f_az_v_mhz = f_az_v_hz / 1e6
let f_az_e_mhz = f_az_e_hz / 1e6
echo "f_v_mhz = $&f_v_mhz"
echo "f_e_mhz = $&f_e_mhz"
echo "f_cm_v_mhz = $&f_cm_v_mhz"
echo "f_cm_e_mhz = $&f_cm_e_mhz"
echo "f_az_v_mhz = $&f_az_v_mhz"
echo "f_az_e_mhz = $&f_az_e_mhz"
.endc

.end
