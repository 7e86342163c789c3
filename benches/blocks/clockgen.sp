* clock generator block testbench
* ------------------------------------------------------------------------------
* clockgen.sp   Phase gaps, early edges, bank order and supply current
* ------------------------------------------------------------------------------

.param period = 25n

* ==============================================================================
* Supplies and stimulus
* ==============================================================================

* The clock generator has its own supply so that its current is read alone.
Vdd   vdd   0 {vdd}
Vload vload 0 {vdd}

* 40 MHz pin clock, phase 1 while high
Vclk clk_s 0 pulse(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period})
Rclk clk_s clk 50

* S/H reset held until 110 ns, enable from 52 ns, off again at 290 ns
Vshr shr_s 0 pwl(0 {vdd} 110n {vdd} 110.2n 0)
Rshr shr_s shr 50
Ven  en_s  0 pwl(0 0 52n 0 52.2n {vdd} 290n {vdd} 290.2n 0)
Ren  en_s  en  50

Xdut clk en shr rst1 rst1_b rst2 rst2_b p1 p1_b p2 p2_b p1d
+ sat sat_b sas sas_b sad sad_b sbt sbt_b sbs sbs_b sbd sbd_b ckcmp ckreg
+ vdd 0 cayef_clockgen

* ==============================================================================
* Loads
* ==============================================================================

* Each true line drives the lvt nfet gates and each complement the lvt pfet
* gates of its array switches, with channels held at the 0.9 V signal level.
Vsig sig_s 0 0.9
Rsig sig_s sig 50

* p1 and p1_b, 30 um of array switches and 2 um of OTA CMFB switches
XLP1  sig p1   sig 0     sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5  ad=8.7 as=8.7 pd=60.6 ps=60.6
XLP1C sig p1   sig 0     sky130_fd_pr__nfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP1B sig p1_b sig vload sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.6 ps=60.6
XLP1D sig p1_b sig vload sky130_fd_pr__pfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWP1  p1   0 20f
CWP1B p1_b 0 20f

* p2 and p2_b, 19.5 um of array switches and the same CMFB share
XLP2  sig p2   sig 0     sky130_fd_pr__nfet_01v8_lvt w=19.5 l=0.5  ad=5.66 as=5.66 pd=39.6 ps=39.6
XLP2C sig p2   sig 0     sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP2B sig p2_b sig vload sky130_fd_pr__pfet_01v8_lvt w=19.5 l=0.35 ad=5.66 as=5.66 pd=39.6 ps=39.6
XLP2D sig p2_b sig vload sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWP2  p2   0 20f
CWP2B p2_b 0 20f

* autozero, 14 um and 12 um
XLR1  sig rst1   sig 0     sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5  ad=4.06 as=4.06 pd=28.6 ps=28.6
XLR1B sig rst1_b sig vload sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.6 ps=28.6
XLR2  sig rst2   sig 0     sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5  ad=3.48 as=3.48 pd=24.6 ps=24.6
XLR2B sig rst2_b sig vload sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.6 ps=24.6
CWR1  rst1   0 10f
CWR1B rst1_b 0 10f
CWR2  rst2   0 10f
CWR2B rst2_b 0 10f

* bank tops and sampling, 6 um each
XLSAT  sig sat   sig 0     sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58
XLSATB sig sat_b sig vload sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLSAS  sig sas   sig 0     sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58
XLSASB sig sas_b sig vload sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLSBT  sig sbt   sig 0     sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58
XLSBTB sig sbt_b sig vload sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLSBS  sig sbs   sig 0     sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58
XLSBSB sig sbs_b sig vload sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
CWSAT  sat   0 6f
CWSATB sat_b 0 6f
CWSAS  sas   0 6f
CWSASB sas_b 0 6f
CWSBT  sbt   0 6f
CWSBTB sbt_b 0 6f
CWSBS  sbs   0 6f
CWSBSB sbs_b 0 6f

* bank shorts, 2 um each
XLSAD  sig sad   sig 0     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSADB sig sad_b sig vload sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSBD  sig sbd   sig 0     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSBDB sig sbd_b sig vload sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWSAD  sad   0 6f
CWSADB sad_b 0 6f
CWSBD  sbd   0 6f
CWSBDB sbd_b 0 6f

* DAC gating, 14 gate inputs in the quantizer
XLD0  p1d vload 0 0 vload vload nd0  sky130_fd_sc_hd__nand2_1
XLD1  p1d vload 0 0 vload vload nd1  sky130_fd_sc_hd__nand2_1
XLD2  p1d vload 0 0 vload vload nd2  sky130_fd_sc_hd__nand2_1
XLD3  p1d vload 0 0 vload vload nd3  sky130_fd_sc_hd__nand2_1
XLD4  p1d vload 0 0 vload vload nd4  sky130_fd_sc_hd__nand2_1
XLD5  p1d vload 0 0 vload vload nd5  sky130_fd_sc_hd__nand2_1
XLD6  p1d vload 0 0 vload vload nd6  sky130_fd_sc_hd__nand2_1
XLD7  p1d vload 0 0 vload vload nd7  sky130_fd_sc_hd__nand2_1
XLD8  p1d vload 0 0 vload vload nd8  sky130_fd_sc_hd__nand2_1
XLD9  p1d vload 0 0 vload vload nd9  sky130_fd_sc_hd__nand2_1
XLD10 p1d vload 0 0 vload vload nd10 sky130_fd_sc_hd__nand2_1
XLD11 p1d vload 0 0 vload vload nd11 sky130_fd_sc_hd__nand2_1
XLD12 p1d vload 0 0 vload vload nd12 sky130_fd_sc_hd__nand2_1
XLD13 p1d vload 0 0 vload vload nd13 sky130_fd_sc_hd__nand2_1
CWP1D p1d 0 10f

* seven StrongARM clock inputs, tail nfet and reset pfets of each
XLCK1 0    ckcmp 0    0     sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.6 ps=28.6
XLCK2 vload ckcmp vload vload sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.6 ps=28.6
CWCK  ckcmp 0 20f

* output register, three flip-flops
XLR0 ckreg 0 vload 0 0 vload vload rq0 sky130_fd_sc_hd__dfrtp_1
XLR1 ckreg 0 vload 0 0 vload vload rq1 sky130_fd_sc_hd__dfrtp_1
XLR2 ckreg 0 vload 0 0 vload vload rq2 sky130_fd_sc_hd__dfrtp_1
CWREG ckreg 0 10f

* ==============================================================================
* Run and figures
* ==============================================================================

* Figures are taken over four cycles from 130 ns. Gaps run from the last fall
* of one phase to the first rise of the other, true and complement lines.
.control
save v(vdd) v(clk) v(en) v(shr) v(rst1) v(rst1_b) v(rst2) v(rst2_b) v(p1) v(p1_b) v(p2) v(p2_b)
+ v(p1d) v(sat) v(sas) v(sad) v(sbt) v(sbs) v(sbd) v(ckcmp) v(ckreg) i(vdd)
tran 10p 320n
meas tran supply find v(vdd) at=1n
let h = supply/2

* idle state while disabled and in S/H reset
meas tran idle_p1 find v(p1) at=40n
meas tran idle_p2 find v(p2) at=40n
meas tran idle_r1 find v(rst1) at=40n
meas tran idle_r2 find v(rst2) at=40n
meas tran idle_sa find v(sat) at=40n
meas tran idle_sb find v(sbt) at=40n
let disabled_errors = (idle_p1 gt h) + (idle_p2 gt h) + (idle_sa gt h) + (idle_sb gt h) + (idle_r1 lt h) + (idle_r2 lt h)

* gaps and early-edge leads, four cycles
let gap12 = 1
let gap21 = 1
let lead1 = 1
let lead2 = 1
let lead1_max = 0
let lead2_max = 0
let k = 1
while k <= 4
  meas tran g1 trig v(p1) val=$&h td=130n fall=$&k targ v(rst2) val=$&h td=130n rise=$&k
  meas tran g2 trig v(p1_b) val=$&h td=130n rise=$&k targ v(rst2_b) val=$&h td=130n fall=$&k
  meas tran g4 trig v(p2) val=$&h td=130n fall=$&k targ v(rst1) val=$&h td=130n rise=$&k
  meas tran g5 trig v(p2_b) val=$&h td=130n rise=$&k targ v(rst1_b) val=$&h td=130n fall=$&k
  meas tran l1 trig v(rst1) val=$&h td=130n fall=$&k targ v(p1) val=$&h td=130n fall=$&k
  meas tran l2 trig v(rst2) val=$&h td=130n fall=$&k targ v(p2) val=$&h td=130n fall=$&k
  if g1 < gap12
    let gap12 = g1
  end
  if g2 < gap12
    let gap12 = g2
  end
  if g4 < gap21
    let gap21 = g4
  end
  if g5 < gap21
    let gap21 = g5
  end
  if l1 < lead1
    let lead1 = l1
  end
  if l2 < lead2
    let lead2 = l2
  end
  if l1 > lead1_max
    let lead1_max = l1
  end
  if l2 > lead2_max
    let lead2_max = l2
  end
  let k = k + 1
end

* DAC enable, comparator and register clocks
meas tran p1d_delay trig v(p1) val=$&h td=130n rise=1 targ v(p1d) val=$&h td=130n rise=1
meas tran p1d_fall trig v(p1) val=$&h td=130n fall=1 targ v(p1d) val=$&h td=130n fall=1
meas tran ckcmp_delay trig v(rst2) val=$&h td=130n fall=1 targ v(ckcmp) val=$&h td=130n rise=1
meas tran ckcmp_lead trig v(ckcmp) val=$&h td=130n fall=1 targ v(rst2) val=$&h td=130n rise=1
meas tran ckreg_delay trig v(rst1) val=$&h td=130n fall=1 targ v(ckreg) val=$&h td=130n rise=1

* Bank order. In each phase 1 exactly one bank samples, in each phase 2 exactly
* one dumps, and it is the bank that sampled a cycle earlier.
let bank_errors = 0
let n = 0
while n < 5
  let t1 = 136.25n + n*25n
  let t2 = t1 + 12.5n
  let t0 = t1 - 25n
  meas tran a1 find v(sas) at=$&t1
  meas tran b1 find v(sbs) at=$&t1
  meas tran at1 find v(sat) at=$&t1
  meas tran bt1 find v(sbt) at=$&t1
  meas tran a2 find v(sad) at=$&t2
  meas tran b2 find v(sbd) at=$&t2
  meas tran at2 find v(sat) at=$&t2
  meas tran bt2 find v(sbt) at=$&t2
  meas tran a0 find v(sas) at=$&t0
  let bank_errors = bank_errors + ((a1 gt h) eq (b1 gt h)) + ((a2 gt h) eq (b2 gt h))
  let bank_errors = bank_errors + ((at1 gt h) ne (a1 gt h)) + ((bt1 gt h) ne (b1 gt h))
  let bank_errors = bank_errors + ((at2 gt h) ne (a2 gt h)) + ((bt2 gt h) ne (b2 gt h))
  let bank_errors = bank_errors + ((a2 gt h) ne (a0 gt h))
  let n = n + 1
end

* supply current over four cycles
meas tran supply_avg avg i(vdd) from=130n to=230n
let supply_current = -supply_avg

print disabled_errors gap12 gap21 lead1 lead2 lead1_max lead2_max p1d_delay p1d_fall
print ckcmp_delay ckcmp_lead ckreg_delay bank_errors supply_current
.endc

.end
