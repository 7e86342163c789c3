* capacitor array ratio testbench
* ------------------------------------------------------------------------------
* array_ratio.sp   Array capacitor ratios and the b they give
* ------------------------------------------------------------------------------

* Each phase of the loop is set up with the array's own switches, a line pair
* is driven differentially at 1 MHz, and the current into a summing node held
* at 0.9 V gives the charge that the phase moves. Couplings from the opposite
* line enter with their sign, as they do in the loop. The autozero switches stay
* open, because the held summing node does their work.

* supply
Vdd vdd 0 {vdd}

* summing nodes held at the common mode, and their current sense
Vs1p s1p 0 0.9
Vs1n s1n 0 0.9
Vs2p s2p 0 0.9
Vs2n s2n 0 0.9

* driven lines
Vinp inp 0 0.9
Vinn inn 0 0.9
Vvop vop 0 0.9 ac 0
Vvon von 0 0.9 ac 0 180
Veop eop 0 0.9 ac 0
Veon eon 0 0.9 ac 0 180
Vrefp refp 0 1.2
Vrefn refn 0 0.6

* switch gates, all open to start
Vrst1  rst1   0 0
Vrst1b rst1_b 0 {vdd}
Vrst2  rst2   0 0
Vrst2b rst2_b 0 {vdd}
Vp1    p1     0 0
Vp1b   p1_b   0 {vdd}
Vp2    p2     0 0
Vp2b   p2_b   0 {vdd}
Vsat   sat    0 0
Vsatb  sat_b  0 {vdd}
Vsas   sas    0 0
Vsasb  sas_b  0 {vdd}
Vsad   sad    0 0
Vsadb  sad_b  0 {vdd}
Vsbt   sbt    0 0
Vsbtb  sbt_b  0 {vdd}
Vsbs   sbs    0 0
Vsbsb  sbs_b  0 {vdd}
Vsbd   sbd    0 0
Vsbdb  sbd_b  0 {vdd}

* DAC reference switches open
Vdh dh 0 {vdd}
Vdl dl 0 0

* trim code 1000
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

Xarray inp inn s1p s1n vop von s2p s2n eop eon refp refn
+ dh dh dh dh dh dh dh dl dl dl dl dl dl dl
+ dh dh dh dh dh dh dh dl dl dl dl dl dl dl
+ rst1 rst1_b rst2 rst2_b p1 p1_b p2 p2_b sat sat_b sas sas_b sad sad_b
+ sbt sbt_b sbs sbs_b sbd sbd_b trim3 trim2 trim1 trim0 vdd 0 cayef_array

.control
set noaskquit
set freq = 1e6
op
let supply = v(vdd)
set vsupply = "$&supply"

* phase 1 with bank A sampling: C2E crossed, CE uncrossed, Cf2 with the DAC on
* refn; E driven
alter vp1 dc = $vsupply
alter vp1b dc = 0
alter vdl dc = $vsupply
alter vsat dc = $vsupply
alter vsatb dc = 0
alter vsas dc = $vsupply
alter vsasb dc = 0
alter @veop[acmag] = 1
alter @veon[acmag] = 1
ac lin 1 $freq $freq
let sample_a_p = mag(i(vs1p))
let sample_a_n = mag(i(vs1n))
let feedback_e_p = mag(i(vs2p))
let feedback_e_n = mag(i(vs2n))
set sample_a_p = "$&sample_a_p"
set sample_a_n = "$&sample_a_n"
set feedback_e_p = "$&feedback_e_p"
set feedback_e_n = "$&feedback_e_n"
alter vsat dc = 0
alter vsatb dc = $vsupply
alter vsas dc = 0
alter vsasb dc = $vsupply

* phase 1 with bank B sampling
alter vsbt dc = $vsupply
alter vsbtb dc = 0
alter vsbs dc = $vsupply
alter vsbsb dc = 0
ac lin 1 $freq $freq
let sample_b_p = mag(i(vs1p))
let sample_b_n = mag(i(vs1n))
set sample_b_p = "$&sample_b_p"
set sample_b_n = "$&sample_b_n"
alter vsbt dc = 0
alter vsbtb dc = $vsupply
alter vsbs dc = 0
alter vsbsb dc = $vsupply
alter vp1 dc = 0
alter vp1b dc = $vsupply
alter vdl dc = 0

* phase 2 with bank A dumping: Cf1, and CV crossed; V driven
alter vp2 dc = $vsupply
alter vp2b dc = 0
alter vsat dc = $vsupply
alter vsatb dc = 0
alter vsad dc = $vsupply
alter vsadb dc = 0
alter @veop[acmag] = 0
alter @veon[acmag] = 0
alter @vvop[acmag] = 1
alter @vvon[acmag] = 1
ac lin 1 $freq $freq
let feedback_v_p = mag(i(vs1p))
let feedback_v_n = mag(i(vs1n))
let sample_v_p = mag(i(vs2p))
let sample_v_n = mag(i(vs2n))
set feedback_v_p = "$&feedback_v_p"
set feedback_v_n = "$&feedback_v_n"
set sample_v_p = "$&sample_v_p"
set sample_v_n = "$&sample_v_n"

* gains of each side: 2 g1 - g2 for either bank, GV, and b = GV (2 g1 - g2)
let cf1 = $feedback_v_p / (2 * 3.14159265358979 * $freq) * 1e15
let cf2 = $feedback_e_p / (2 * 3.14159265358979 * $freq) * 1e15
let e_gain_ap = $sample_a_p / $feedback_v_p
let e_gain_an = $sample_a_n / $feedback_v_n
let e_gain_bp = $sample_b_p / $feedback_v_p
let e_gain_bn = $sample_b_n / $feedback_v_n
let gv_p = $sample_v_p / $feedback_e_p
let gv_n = $sample_v_n / $feedback_e_n
let b_p = gv_p * (e_gain_ap + e_gain_bp) / 2
let b_n = gv_n * (e_gain_an + e_gain_bn) / 2
echo "cf1_ff = $&cf1"
echo "cf2_ff = $&cf2"
echo "e_gain = $&e_gain_ap"
echo "e_gain = $&e_gain_an"
echo "e_gain = $&e_gain_bp"
echo "e_gain = $&e_gain_bn"
echo "gv = $&gv_p"
echo "gv = $&gv_n"
echo "b_caps = $&b_p"
echo "b_caps = $&b_n"
.endc

.end
