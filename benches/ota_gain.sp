* CAYEF OTA open-loop gain, transconductance and operating point
* ------------------------------------------------------------------------------
* ota_gain.sp   Open-loop OTA at its output common mode and swing ends
* ------------------------------------------------------------------------------

.param swing=0

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------

* The OTA has its own copy of the supply so that its current is read apart
* from the bias block's.
Vdd    vdd     0       {vdd}
Vdda   vdda    0       {vdd}
Ven    en      0       {vdd}

Xbias  en      ib1     ib2     vdd     0       cayef_bias

* the second bias output into a diode like the OTA's
XL2    ib2     ib2     0       0       sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32

Vcm    vcm_src 0       0.9
Rcm    vcm_src vcm     50

* CMFB in phase 1, S/H reset off
Vp1    p1      0       {vdd}
Vp1b   p1_b    0       0
Vp2    p2      0       0
Vp2b   p2_b    0       {vdd}
Vshr   shr     0       0

* ------------------------------------------------------------------------------
* OTA, input and output
* ------------------------------------------------------------------------------

Vinp   inp     0       dc 0.9 ac 0.5
Vinn   inn     0       dc 0.9 ac 0.5 180

Xota   inp     inn     outp    outn    ib1     vcm     p1      p1_b    p2      p2_b    shr     vdda    0       cayef_ota

* The outputs are held apart by 2 x swing at DC through 1 GH inductors, which
* are open above a few Hz. Their common mode is held at vcm by a servo on the
* CMFB control node, through another 1 GH inductor, so that every branch
* carries the current of the converged loop.
Vdif   op_dc   on_dc   {2 * swing}
Lop    outp    op_dc   1e9
Lon    outn    on_dc   1e9
Bcm    cm_dc   0       v = v(xota.vbn) + 30 * ((v(outp) + v(outn)) / 2 - v(vcm))
Rcs    cm_dc   cm_l    1m
Lcm    cm_l    xota.cmfb 1e9

* Starting guesses for the outputs. Without them the operating point at the low
* swing end failed gmin and source stepping at ss, 1.62 V, -40 C with low
* resistors and capacitors, and the transient fallback left both outputs at
* 1.55 V.
.nodeset v(outp)={0.9 + swing} v(outn)={0.9 - swing}

* load, about the E-stage network
Clp    outp    0       1p
Cln    outn    0       1p

* The 1 F capacitors short the outputs at AC for the transconductance run and
* are left at 1e-21 F otherwise.
Vmp    mp      0       0
Vmn    mn      0       0
Cmp    outp    mp      1e-21
Cmn    outn    mn      1e-21

.control
save all @m.xota.xi1.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xota.xpc1.msky130_fd_pr__pfet_01v8[id]

* ------------------------------------------------------------------------------
* Operating point and gain at the common mode
* ------------------------------------------------------------------------------

op
let idd_ma = -i(vdda) * 1e3
let branch_ua = @m.xota.xpc1.msky130_fd_pr__pfet_01v8[id] * 1e6
let cgate_ff = @m.xota.xi1.msky130_fd_pr__nfet_01v8_lvt[cgg] * 1e15
let tail_mv = v(xota.tail) * 1e3
echo "idd_ma = $&idd_ma"
echo "branch_ua = $&branch_ua"
echo "cgate_ff = $&cgate_ff"
echo "tail_mv = $&tail_mv"

ac dec 10 10 1e9
let gain = db(v(outp) - v(outn))
meas ac a0_db find gain at=100

* short-circuit transconductance, whose 3 dB point is the fold node's pole
alter @cmp[capacitance] = 1
alter @cmn[capacitance] = 1
ac dec 40 1e5 1e10
let gmv = mag(i(vmp) - i(vmn))
meas ac gm_s find gmv at=1e5
let gm_3db = gm_s / sqrt(2)
meas ac fold_pole_hz when gmv=gm_3db
let gm_ms = gm_s * 1e3
let fold_pole_mhz = fold_pole_hz / 1e6
echo "gm_ms = $&gm_ms"
echo "fold_pole_mhz = $&fold_pole_mhz"

* ------------------------------------------------------------------------------
* Gain at the ends of the swing, 0.26 V from vcm on each side
* ------------------------------------------------------------------------------

* The margin is the least of vds less vdsat over the output stacks.
alterparam swing = 0.26
reset
op
let margin = 1
foreach dev xp1 xp2 xpc1 xpc2
  let m = abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  if m < margin
    let margin = m
  end
end
foreach dev xnc1 xnc2 xs1 xs2
  let m = @m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  if m < margin
    let margin = m
  end
end
set margin_high = "$&margin"
ac dec 10 10 1e9
let gain = db(v(outp) - v(outn))
meas ac a0_high_db find gain at=100
set a0_high = "$&a0_high_db"

alterparam swing = -0.26
reset
op
let margin = $margin_high
foreach dev xp1 xp2 xpc1 xpc2
  let m = abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  if m < margin
    let margin = m
  end
end
foreach dev xnc1 xnc2 xs1 xs2
  let m = @m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  if m < margin
    let margin = m
  end
end
let margin_mv = margin * 1e3
echo "margin_mv = $&margin_mv"
ac dec 10 10 1e9
let gain = db(v(outp) - v(outn))
meas ac a0_low_db find gain at=100

let a0_swing_db = a0_low_db
if $a0_high < a0_low_db
  let a0_swing_db = $a0_high
end
echo "a0_swing_db = $&a0_swing_db"

* ------------------------------------------------------------------------------
* Current with the bias disabled
* ------------------------------------------------------------------------------

* The servo is opened, so that the control node is left to the OTA.
alterparam swing = 0
reset
alter @ven[dc] = 0
alter rcs = 1e15
op
let off_na = -i(vdda) * 1e9
echo "off_na = $&off_na"
.endc

.end
