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

* Gate loads are the switches of cayef_array and the CMFB switches of both
* cayef_ota instances, lumped by finger width: nfet_01v8_lvt (l 0.5) on each
* true line and pfet_01v8_lvt (l 0.35) on each complement. Channels are held at
* the 0.9 V signal level. Each wire load is the capacitance that the extraction
* of the drawn array (commit 4f3b40a, C only) gives the line, plus an estimated
* 10 fF for 100 um of route to the clock generator.
Vsig sig_s 0 0.9
Rsig sig_s sig 50

* p1, 118 um of lvt switches and 2 um of short CMFB refresh switches
XLP1A sig p1   sig 0     sky130_fd_pr__nfet_01v8_lvt w=104 l=0.5  nf=26 ad=15.08 as=15.08 pd=111.54 ps=111.54
XLP1B sig p1   sig 0     sky130_fd_pr__nfet_01v8_lvt w=14  l=0.5  nf=14 ad=4.06  as=4.06  pd=36.12  ps=36.12
XLP1C sig p1   sig 0     sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 nf=4  ad=0.29  as=0.29  pd=3.16   ps=3.16
XLP1D sig p1_b sig vload sky130_fd_pr__pfet_01v8_lvt w=104 l=0.35 nf=26 ad=15.08 as=15.08 pd=111.54 ps=111.54
XLP1E sig p1_b sig vload sky130_fd_pr__pfet_01v8_lvt w=10  l=0.35 nf=10 ad=2.9   as=2.9   pd=25.8   ps=25.8
XLP1F sig p1_b sig vload sky130_fd_pr__pfet_01v8     w=4   l=0.35 nf=4  ad=0.58  as=0.58  pd=5.16   ps=5.16
CWP1   p1     0 104f
CWP1B  p1_b   0 100f

* p2, 72 um of lvt switches and the same CMFB share
XLP2A sig p2   sig 0     sky130_fd_pr__nfet_01v8_lvt w=56 l=0.5  nf=14 ad=8.12 as=8.12 pd=60.06 ps=60.06
XLP2B sig p2   sig 0     sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28
XLP2C sig p2   sig 0     sky130_fd_pr__nfet_01v8_lvt w=2  l=0.15 nf=4  ad=0.29 as=0.29 pd=3.16  ps=3.16
XLP2D sig p2_b sig vload sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 nf=14 ad=8.12 as=8.12 pd=60.06 ps=60.06
XLP2E sig p2_b sig vload sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=12 ad=3.48 as=3.48 pd=30.96 ps=30.96
XLP2F sig p2_b sig vload sky130_fd_pr__pfet_01v8     w=4  l=0.35 nf=4  ad=0.58 as=0.58 pd=5.16  ps=5.16
CWP2   p2     0 107f
CWP2B  p2_b   0 101f

* autozero, 26 um and 24 um
XLR1A sig rst1   sig 0     sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5  nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
XLR1B sig rst1   sig 0     sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5  nf=2 ad=0.58 as=0.58 pd=5.16  ps=5.16
XLR1C sig rst1_b sig vload sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
XLR1D sig rst1_b sig vload sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 nf=2 ad=0.58 as=0.58 pd=5.16  ps=5.16
XLR2A sig rst2   sig 0     sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5  nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
XLR2C sig rst2_b sig vload sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
CWR1   rst1   0 53f
CWR1B  rst1_b 0 50f
CWR2   rst2   0 20f
CWR2B  rst2_b 0 17f

* bank tops and sampling, 32 um each
XLSAT  sig sat   sig 0     sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5  nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
XLSATB sig sat_b sig vload sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
XLSAS  sig sas   sig 0     sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5  nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
XLSASB sig sas_b sig vload sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
XLSBT  sig sbt   sig 0     sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5  nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
XLSBTB sig sbt_b sig vload sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
XLSBS  sig sbs   sig 0     sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5  nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
XLSBSB sig sbs_b sig vload sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
CWSAT  sat    0 41f
CWSATB sat_b  0 36f
CWSAS  sas    0 21f
CWSASB sas_b  0 17f
CWSBT  sbt    0 32f
CWSBTB sbt_b  0 36f
CWSBS  sbs    0 23f
CWSBSB sbs_b  0 17f

* bank shorts, 8 um each
XLSAD  sig sad   sig 0     sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5  nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLSADB sig sad_b sig vload sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLSBD  sig sbd   sig 0     sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5  nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLSBDB sig sbd_b sig vload sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWSAD  sad    0 12f
CWSADB sad_b  0 12f
CWSBD  sbd    0 12f
CWSBDB sbd_b  0 12f

* Clock inputs of cayef_quantizer: each clock enters one gating NAND2 there.
XLD1  0     p1d   0     0     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XLD2  vload p1d   vload vload sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLCK1 0     ckcmp 0     0     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLCK2 vload ckcmp vload vload sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLRG1 0     ckreg 0     0     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLRG2 vload ckreg vload vload sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
CWP1D p1d   0 10f
CWCK  ckcmp 0 20f
CWREG ckreg 0 10f

* ==============================================================================
* Run and figures
* ==============================================================================

* Figures are taken over four cycles from 130 ns. The pin clock rises at
* 130 ns + k x 25 ns (phase 2 to phase 1) and falls 12.5 ns later. An edge
* counts at a boundary when it comes within 6 ns after that clock edge.
.control
save v(vdd) v(clk) v(en) v(shr) v(rst1) v(rst1_b) v(rst2) v(rst2_b) v(p1) v(p1_b) v(p2) v(p2_b)
+ v(p1d) v(sat) v(sat_b) v(sas) v(sas_b) v(sad) v(sad_b) v(sbt) v(sbt_b) v(sbs) v(sbs_b)
+ v(sbd) v(sbd_b) v(ckcmp) v(ckreg) i(vdd)
tran 10p 320n
meas tran supply find v(vdd) at=1n
let h = supply/2
let lo = 0.1*supply
let hi = 0.9*supply
let window = 6e-9

* ------------------------------------------------------------------------------
* Disabled state
* ------------------------------------------------------------------------------

* At 40 ns (S/H reset) and 315 ns (reset released) every switch is open but
* the autozero switches, which follow shr.
let disabled_errors = 0
foreach line p1 p2 sat sas sad sbt sbs sbd p1d ckcmp rst1_b rst2_b
  meas tran level find v($line) at=40n
  let disabled_errors = disabled_errors + (level gt h)
end
foreach line rst1 rst2 p1_b p2_b sat_b sas_b sad_b sbt_b sbs_b sbd_b
  meas tran level find v($line) at=40n
  let disabled_errors = disabled_errors + (level lt h)
end
foreach line p1 p2 sat sas sad sbt sbs sbd p1d ckcmp rst1 rst2
  meas tran level find v($line) at=315n
  let disabled_errors = disabled_errors + (level gt h)
end
foreach line rst1_b rst2_b p1_b p2_b sat_b sas_b sad_b sbt_b sbs_b sbd_b
  meas tran level find v($line) at=315n
  let disabled_errors = disabled_errors + (level lt h)
end

* No output may move by a tenth of the supply while en is low.
let disabled_toggles = 0
foreach line rst1 rst1_b rst2 rst2_b p1 p1_b p2 p2_b p1d sat sat_b sas sas_b sad sad_b sbt sbt_b sbs sbs_b sbd sbd_b ckcmp ckreg
  meas tran top max v($line) from=10n to=50n
  meas tran bottom min v($line) from=10n to=50n
  let disabled_toggles = disabled_toggles + ((top - bottom) gt lo)
  meas tran top max v($line) from=300n to=320n
  meas tran bottom min v($line) from=300n to=320n
  let disabled_toggles = disabled_toggles + ((top - bottom) gt lo)
end

* ------------------------------------------------------------------------------
* Non-overlap
* ------------------------------------------------------------------------------

* At each boundary the gap runs from the last switch of the ending phase to
* open (true line falls or complement rises) to the first switch of the next
* phase to close. sat and sbt belong to phase 1 (sampling) and phase 2 (dump).
let gap12 = 1
let gap21 = 1
let k = 0
while k < 4
  let tb = 142.5e-9 + k*25e-9
  let last_off = 0
  let first_on = 1
  foreach line rst1 p1 sat sas sbt sbs p1d
    meas tran crossing when v($line)=$&h fall=1 td=$&tb
    if (crossing < tb + window) & (crossing > last_off)
      let last_off = crossing
    end
  end
  foreach line rst1_b p1_b sat_b sas_b sbt_b sbs_b
    meas tran crossing when v($line)=$&h rise=1 td=$&tb
    if (crossing < tb + window) & (crossing > last_off)
      let last_off = crossing
    end
  end
  foreach line rst2 p2 sad sbd sat sbt
    meas tran crossing when v($line)=$&h rise=1 td=$&tb
    if (crossing < tb + window) & (crossing < first_on)
      let first_on = crossing
    end
  end
  foreach line rst2_b p2_b sad_b sbd_b sat_b sbt_b
    meas tran crossing when v($line)=$&h fall=1 td=$&tb
    if (crossing < tb + window) & (crossing < first_on)
      let first_on = crossing
    end
  end
  if first_on - last_off < gap12
    let gap12 = first_on - last_off
  end

  let tb = 155e-9 + k*25e-9
  let last_off = 0
  let first_on = 1
  foreach line rst2 p2 sad sbd sat sbt
    meas tran crossing when v($line)=$&h fall=1 td=$&tb
    if (crossing < tb + window) & (crossing > last_off)
      let last_off = crossing
    end
  end
  foreach line rst2_b p2_b sad_b sbd_b sat_b sbt_b
    meas tran crossing when v($line)=$&h rise=1 td=$&tb
    if (crossing < tb + window) & (crossing > last_off)
      let last_off = crossing
    end
  end
  foreach line rst1 p1 sat sas sbt sbs p1d
    meas tran crossing when v($line)=$&h rise=1 td=$&tb
    if (crossing < tb + window) & (crossing < first_on)
      let first_on = crossing
    end
  end
  foreach line rst1_b p1_b sat_b sas_b sbt_b sbs_b
    meas tran crossing when v($line)=$&h fall=1 td=$&tb
    if (crossing < tb + window) & (crossing < first_on)
      let first_on = crossing
    end
  end
  if first_on - last_off < gap21
    let gap21 = first_on - last_off
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Early edges
* ------------------------------------------------------------------------------

* lead: true lines, as specified. lead_eff: from the last edge of the top
* switch (either line) to the first edge of the bottom switch (either line).
let lead_min = 1
let lead_max = 0
let lead_eff = 1
let k = 0
while k < 4
  let tb = 142.5e-9 + k*25e-9
  meas tran top_t when v(rst1)=$&h fall=1 td=$&tb
  meas tran top_c when v(rst1_b)=$&h rise=1 td=$&tb
  meas tran bottom_t when v(p1)=$&h fall=1 td=$&tb
  meas tran bottom_c when v(p1_b)=$&h rise=1 td=$&tb
  let lead = bottom_t - top_t
  let lead_min = (lead lt lead_min)*lead + (lead ge lead_min)*lead_min
  let lead_max = (lead gt lead_max)*lead + (lead le lead_max)*lead_max
  let early_lead = (bottom_t lt bottom_c)*bottom_t + (bottom_t ge bottom_c)*bottom_c
  let early_lead = early_lead - ((top_t gt top_c)*top_t + (top_t le top_c)*top_c)
  let lead_eff = (early_lead lt lead_eff)*early_lead + (early_lead ge lead_eff)*lead_eff

  let tb = 155e-9 + k*25e-9
  meas tran top_t when v(rst2)=$&h fall=1 td=$&tb
  meas tran top_c when v(rst2_b)=$&h rise=1 td=$&tb
  meas tran bottom_t when v(p2)=$&h fall=1 td=$&tb
  meas tran bottom_c when v(p2_b)=$&h rise=1 td=$&tb
  let lead = bottom_t - top_t
  let lead_min = (lead lt lead_min)*lead + (lead ge lead_min)*lead_min
  let lead_max = (lead gt lead_max)*lead + (lead le lead_max)*lead_max
  let early_lead = (bottom_t lt bottom_c)*bottom_t + (bottom_t ge bottom_c)*bottom_c
  let early_lead = early_lead - ((top_t gt top_c)*top_t + (top_t le top_c)*top_c)
  let lead_eff = (early_lead lt lead_eff)*early_lead + (early_lead ge lead_eff)*lead_eff

  let tb = 142.5e-9 + k*25e-9
  meas tran bottom_t when v(sas)=$&h fall=1 td=$&tb
  if bottom_t < tb + window
    meas tran top_t when v(sat)=$&h fall=1 td=$&tb
    meas tran top_c when v(sat_b)=$&h rise=1 td=$&tb
    meas tran bottom_c when v(sas_b)=$&h rise=1 td=$&tb
  else
    meas tran bottom_t when v(sbs)=$&h fall=1 td=$&tb
    meas tran top_t when v(sbt)=$&h fall=1 td=$&tb
    meas tran top_c when v(sbt_b)=$&h rise=1 td=$&tb
    meas tran bottom_c when v(sbs_b)=$&h rise=1 td=$&tb
  end
  let lead = bottom_t - top_t
  let lead_min = (lead lt lead_min)*lead + (lead ge lead_min)*lead_min
  let lead_max = (lead gt lead_max)*lead + (lead le lead_max)*lead_max
  let early_lead = (bottom_t lt bottom_c)*bottom_t + (bottom_t ge bottom_c)*bottom_c
  let early_lead = early_lead - ((top_t gt top_c)*top_t + (top_t le top_c)*top_c)
  let lead_eff = (early_lead lt lead_eff)*early_lead + (early_lead ge lead_eff)*lead_eff
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Complement skew and edges
* ------------------------------------------------------------------------------

* skew: true line minus complement at 50 %, both edges, after 130 ns
let skew_min = 1
let skew_max = -1
foreach line rst1 rst2 p1 p2 sat sas sad sbt sbs sbd
  meas tran edge_t when v($line)=$&h rise=1 td=130n
  meas tran edge_c when v({$line}_b)=$&h fall=1 td=130n
  let skew = edge_t - edge_c
  let skew_min = (skew lt skew_min)*skew + (skew ge skew_min)*skew_min
  let skew_max = (skew gt skew_max)*skew + (skew le skew_max)*skew_max
  meas tran edge_t when v($line)=$&h fall=1 td=130n
  meas tran edge_c when v({$line}_b)=$&h rise=1 td=130n
  let skew = edge_t - edge_c
  let skew_min = (skew lt skew_min)*skew + (skew ge skew_min)*skew_min
  let skew_max = (skew gt skew_max)*skew + (skew le skew_max)*skew_max
end

* 10 to 90 % edges of every output, first three of each kind after 130 ns,
* which takes in both sources of sat and sbt
let edge_max = 0
foreach line rst1 rst1_b rst2 rst2_b p1 p1_b p2 p2_b p1d sat sat_b sas sas_b sad sad_b sbt sbt_b sbs sbs_b sbd sbd_b ckcmp ckreg
  let n = 1
  while n <= 3
    meas tran edge trig v($line) val=$&lo rise=$&n td=130n targ v($line) val=$&hi rise=$&n td=130n
    let edge_max = (edge gt edge_max)*edge + (edge le edge_max)*edge_max
    meas tran edge trig v($line) val=$&hi fall=$&n td=130n targ v($line) val=$&lo fall=$&n td=130n
    let edge_max = (edge gt edge_max)*edge + (edge le edge_max)*edge_max
    let n = n + 1
  end
end

* ------------------------------------------------------------------------------
* DAC enable, comparator and register clocks
* ------------------------------------------------------------------------------

meas tran p1d_delay trig v(p1) val=$&h rise=1 td=155n targ v(p1d) val=$&h rise=1 td=155n
meas tran p1d_fall trig v(p1) val=$&h fall=1 td=155n targ v(p1d) val=$&h fall=1 td=155n
meas tran ckcmp_delay trig v(rst2) val=$&h fall=1 td=155n targ v(ckcmp) val=$&h rise=1 td=155n
meas tran ckcmp_lead trig v(ckcmp) val=$&h fall=1 td=155n targ v(rst2) val=$&h rise=1 td=155n
meas tran ckreg_delay trig v(rst1) val=$&h fall=1 td=155n targ v(ckreg) val=$&h rise=1 td=155n

* Time left for the DAC drivers in cayef_quantizer to open the reference
* switches, from the fall of p1d to the first edge of the p2 bottom shorts.
let dac_budget = 1
let k = 0
while k < 4
  let tb = 142.5e-9 + k*25e-9
  meas tran enable_off when v(p1d)=$&h fall=1 td=$&tb
  meas tran short_t when v(p2)=$&h rise=1 td=$&tb
  meas tran short_c when v(p2_b)=$&h fall=1 td=$&tb
  let budget = (short_t lt short_c)*short_t + (short_t ge short_c)*short_c - enable_off
  let dac_budget = (budget lt dac_budget)*budget + (budget ge dac_budget)*dac_budget
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Bank order
* ------------------------------------------------------------------------------

* In each phase 1 exactly one bank samples, in each phase 2 exactly one
* dumps, and it is the bank that sampled a cycle earlier.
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

* ------------------------------------------------------------------------------
* Supply current
* ------------------------------------------------------------------------------

meas tran supply_avg avg i(vdd) from=130n to=230n
let supply_current = -supply_avg
meas tran disabled_avg avg i(vdd) from=300n to=320n
let disabled_current = -disabled_avg

print disabled_errors disabled_toggles gap12 gap21 lead_min lead_max lead_eff
print skew_min skew_max edge_max p1d_delay p1d_fall dac_budget ckcmp_delay ckcmp_lead ckreg_delay
print bank_errors supply_current disabled_current
.endc

.end
