* comparator decision time testbench
* ------------------------------------------------------------------------------
* comparator.sp   Decision time at 1 mV overdrive, three thresholds
* ------------------------------------------------------------------------------

* Tighten the truncation error tolerance, because at the default a single time step can
* span the tail discharge and leave the latch to resolve on numerical noise.
.options trtol=1

.param period = 25n
.param overdrive = 1m

* supply and clock
Vdd  vdd   0 {vdd}
Vclk clk_s 0 pulse(0 {vdd} 12.5n 0.2n 0.2n 12.3n {period})
Rclk clk_s clk 50

* ladder taps, one pair per comparator so that kickback stays symmetric
Vr0p r0p_s 0 0.675
Rr0p r0p_s r0p 50
Vr0n r0n_s 0 1.125
Rr0n r0n_s r0n 50
Vr3p r3p_s 0 0.9
Rr3p r3p_s r3p 50
Vr3n r3n_s 0 0.9
Rr3n r3n_s r3n 50
Vr6p r6p_s 0 1.125
Rr6p r6p_s r6p 50
Vr6n r6n_s 0 0.675
Rr6n r6n_s r6n 50

* inputs alternate between threshold + overdrive and threshold - overdrive
Vp0 p0_s 0 pulse({0.9-0.225-overdrive/2} {0.9-0.225+overdrive/2} 1n 0.2n 0.2n 24.8n {2*period})
Rp0 p0_s p0 50
Vn0 n0_s 0 pulse({0.9+0.225+overdrive/2} {0.9+0.225-overdrive/2} 1n 0.2n 0.2n 24.8n {2*period})
Rn0 n0_s n0 50
Vp3 p3_s 0 pulse({0.9-overdrive/2} {0.9+overdrive/2} 1n 0.2n 0.2n 24.8n {2*period})
Rp3 p3_s p3 50
Vn3 n3_s 0 pulse({0.9+overdrive/2} {0.9-overdrive/2} 1n 0.2n 0.2n 24.8n {2*period})
Rn3 n3_s n3 50
Vp6 p6_s 0 pulse({0.9+0.225-overdrive/2} {0.9+0.225+overdrive/2} 1n 0.2n 0.2n 24.8n {2*period})
Rp6 p6_s p6 50
Vn6 n6_s 0 pulse({0.9-0.225+overdrive/2} {0.9-0.225-overdrive/2} 1n 0.2n 0.2n 24.8n {2*period})
Rn6 n6_s n6 50

* comparators at -450, 0 and +450 mV
X0 clk p0 n0 r0p r0n q0 b0 vdd 0 cayef_comparator
X3 clk p3 n3 r3p r3n q3 b3 vdd 0 cayef_comparator
X6 clk p6 n6 r6p r6n q6 b6 vdd 0 cayef_comparator

* loads as in the quantizer
XL0a 0 q0   0 0 vdd vdd l0a sky130_fd_sc_hd__nand2_1
XL0b 0 q0   0 0 vdd vdd l0b sky130_fd_sc_hd__and2_1
XL0c q0 0 0   0 0 vdd vdd l0c l0d sky130_fd_sc_hd__fa_1
XL0e 0 b0 0 0 vdd vdd l0e sky130_fd_sc_hd__nand2_1
XL0f 0 b0 0 0 vdd vdd l0f sky130_fd_sc_hd__and2_1
XL3a 0 q3   0 0 vdd vdd l3a sky130_fd_sc_hd__nand2_1
XL3b 0 q3   0 0 vdd vdd l3b sky130_fd_sc_hd__and2_1
XL3c q3 0 0   0 0 vdd vdd l3c l3d sky130_fd_sc_hd__fa_1
XL3e 0 b3 0 0 vdd vdd l3e sky130_fd_sc_hd__nand2_1
XL3f 0 b3 0 0 vdd vdd l3f sky130_fd_sc_hd__and2_1
XL6a 0 q6   0 0 vdd vdd l6a sky130_fd_sc_hd__nand2_1
XL6b 0 q6   0 0 vdd vdd l6b sky130_fd_sc_hd__and2_1
XL6c q6 0 0   0 0 vdd vdd l6c l6d sky130_fd_sc_hd__fa_1
XL6e 0 b6 0 0 vdd vdd l6e sky130_fd_sc_hd__nand2_1
XL6f 0 b6 0 0 vdd vdd l6f sky130_fd_sc_hd__and2_1

.tran 10p {12*period}

.control
save v(clk) v(q0) v(b0) v(q3) v(b3) v(q6) v(b6)
run

* one output rises in every cycle, q after an even number of cycles and q_b after an odd one
let vhalf = 0.5*vecmax(v(clk))
let worst = 0
foreach k 0 3 6
  let n = 1
  let worst_up = 0
  let worst_down = 0
  while n < 11
    let start = 12e-9 + n*25e-9
    if n % 2 = 0
      meas tran delay trig v(clk) val=$&vhalf rise=1 td=$&start targ v(q$k) val=$&vhalf rise=1 td=$&start
      if delay > worst_up
        let worst_up = delay
      end
    else
      meas tran delay trig v(clk) val=$&vhalf rise=1 td=$&start targ v(b$k) val=$&vhalf rise=1 td=$&start
      if delay > worst_down
        let worst_down = delay
      end
    end
    let n = n + 1
  end
  let up_ns = 1e9*worst_up
  let down_ns = 1e9*worst_down
  echo "decision_up_ns_$k = $&up_ns"
  echo "decision_down_ns_$k = $&down_ns"
  if up_ns > worst
    let worst = up_ns
  end
  if down_ns > worst
    let worst = down_ns
  end
end
echo "decision_worst_ns = $&worst"
.endc

.end
