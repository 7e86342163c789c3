* CAYEF bias start-up
* ------------------------------------------------------------------------------
* bias.sp   Bias start-up on supply ramp and enable
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------

* vdd ramps from 0 over 100 ns with en high, then en is low from 1.5 us to 2.5 us.
* The bias block has its own copy of the supply, so that its standby current
* can be read apart from the OTA loads and the clock buffers.
Vdd    vdd    0      pwl(0 0 10n 0 110n {vdd})
Vddb   vddb   0      pwl(0 0 10n 0 110n {vdd})
Vpd    pd_src 0      pwl(0 0 1.5u 0 1.5002u {vdd} 2.5u {vdd} 2.5002u 0)
Rpd    pd_src pd     50
Xen    pd     0      0      vddb   vddb   en     sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Bias and its two OTA loads
* ------------------------------------------------------------------------------

Xbias  en     ib1    ib2    vddb   0      cayef_bias

* Zero-volt sources sense the output currents
Vsense1 ib1   ibias1 0
Vsense2 ib2   ibias2 0

Vcm    vcm_src 0     0.9
Rcm    vcm_src vcm   50

* ------------------------------------------------------------------------------
* Phases for the CMFB, buffered by kit cells on vdd
* ------------------------------------------------------------------------------

Vph1   ph1_src 0     pulse({vdd} 0 0.5n 0.2n 0.2n 11.8n 25n)
Rph1   ph1_src ph1_in 50
Vph2   ph2_src 0     pulse({vdd} 0 13n 0.2n 0.2n 11.3n 25n)
Rph2   ph2_src ph2_in 50
Xp1    ph1_in 0      0      vdd    vdd    p1     sky130_fd_sc_hd__inv_1
Xp1b   p1     0      0      vdd    vdd    p1_b   sky130_fd_sc_hd__inv_1
Xp2    ph2_in 0      0      vdd    vdd    p2     sky130_fd_sc_hd__inv_1
Xp2b   p2     0      0      vdd    vdd    p2_b   sky130_fd_sc_hd__inv_1

* S/H reset as the sequencer gives it, high for 700 ns after each enable
Vshr   shr_src 0     pwl(0 0 810n 0 810.2n {vdd} 2.5u {vdd} 2.5002u 0 3.2u 0 3.2002u {vdd})
Rshr   shr_src shr_in 50
Xshr   shr_in 0      0      vdd    vdd    shr    sky130_fd_sc_hd__inv_1

* Both OTAs sit in their autozero connection, as in the core: each with its
* damper switched in and about 1 pF on each output, the load of the E-stage
* network that benches/ota_gain.sp also takes. With bare outputs both OTAs
* rang at about 0.5 GHz to 0.9 GHz with 0.26 V to 0.35 V differential at the
* three corners, and at ss, 1.62 V, -40 C with low resistors the ring reached
* the bias currents.
Xota1  an1    ap1    ap1    an1    ibias1 vcm    p1     p1_b   p2     p2_b   shr    vdd    0    cayef_ota
Xota2  an2    ap2    ap2    an2    ibias2 vcm    p1     p1_b   p2     p2_b   shr    vdd    0    cayef_ota
Xdamp1 ap1    an1    vdd    vdd    0      cayef_damper
Xdamp2 ap2    an2    vdd    vdd    0      cayef_damper
Cl1p   ap1    0      1p
Cl1n   an1    0      1p
Cl2p   ap2    0      1p
Cl2n   an2    0      1p

.tran 0.5n 3.5u

* ------------------------------------------------------------------------------
* Settling to 2 % of the final current
* ------------------------------------------------------------------------------

.control
save i(vsense1) i(vsense2) i(vddb) v(vdd) v(en)
run
let i1 = i(vsense1)
let i2 = i(vsense2)
let idd = -i(vddb)
meas tran ib1_ramp find i1 at=1.45u
meas tran ib2_ramp find i2 at=1.45u
meas tran ib1_enable find i1 at=3.45u
meas tran ib2_enable find i2 at=3.45u
meas tran idd_pd find idd at=2.45u
meas tran idd_on find idd at=3.45u
meas tran t_en when v(en)={vdd/2} rise=1 td=2u

* Walk back from the end of each window to the last sample outside the band
let n = length(time)
let ramp_ns = 0
let enable_ns = 0
let k = n - 1
while k > 0
  let t = time[k]
  if t < 1.45u
    if t > 10n
      let e1 = abs(i1[k] - ib1_ramp) - 0.02 * ib1_ramp
      let e2 = abs(i2[k] - ib2_ramp) - 0.02 * ib2_ramp
      if e1 > 0 or e2 > 0
        if ramp_ns = 0
          let ramp_ns = (t - 10n) * 1e9
        end
      end
    end
  end
  if t < 3.45u
    if t > t_en
      let e1 = abs(i1[k] - ib1_enable) - 0.02 * ib1_enable
      let e2 = abs(i2[k] - ib2_enable) - 0.02 * ib2_enable
      if e1 > 0 or e2 > 0
        if enable_ns = 0
          let enable_ns = (t - t_en) * 1e9
        end
      end
    end
  end
  let k = k - 1
end

let ib_ua = ib1_enable * 1e6
let pd_na = idd_pd * 1e9
let bias_ua = idd_on * 1e6
echo "start_ns = $&ramp_ns"
echo "start_ns = $&enable_ns"
echo "ib_ua = $&ib_ua"
echo "pd_na = $&pd_na"
echo "bias_ua = $&bias_ua"
.endc

.end
