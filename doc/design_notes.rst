==================
CAYEF design notes
==================

1. Design failures
==================

Each failure met while the first cut was designed is kept here with its cause
and fix, so the same trap is not walked into twice. Figures are from the
schematic. Those of sections 1.1 and 1.2 come from the block benches and from
design-time decks that were run while the blocks were drawn up on 2026-12-19
and are not committed; those of section 1.3 name their run.

1.1 OTA and bias
----------------

PMOS cascode bias collapsed
   The cascode gate sat at 0.02 V and A0 was 59 dB. The diode that sets it
   (W 1, L 4) was far too weak for its current. It is now W 1.2, L 0.5, which
   gives about 1.42 V source to gate.

Fold node near the rail
   The fold node sat at 1.69 V and the PMOS current sources were in triode. The
   bias-branch cascode had been scaled by the current-source ratio, not the
   cascode ratio, so it ran at three times the current density. It is now
   scaled to 20/70 of the output cascode.

A0 of 56 to 61 dB
   The PMOS current sources had only 0.16 to 0.19 V across them. They were
   widened (W 300, L 0.5), the fold node was set 0.27 V below vdd, the cascode
   current was cut to 70 uA, and the NMOS side went to L 1. A0 is now 72 dB at
   tt, ss_cold and ff_hot (open-loop characterisation deck, not committed).

OTA current after ibias stopped
   The node that drives 2.5 pF of PMOS gates floated when ibias fell to zero,
   and decayed only through subthreshold current. A small sense of ibias now
   pulls that node to vdd, and the bias block pulls ib1 and ib2 to vss while
   en is low.

Bias start-up of 941 ns in the first bench
   That bench held phase 1 static, so the CMFB never refreshed and the OTA
   outputs drifted near 1.7 V. The bias bench now runs the 40 MHz phases
   through kit inverters.

1.2 Array and clock generator
-----------------------------

Standard-vt transmission gates nearly off
   At 0.9 V from a 1.62 V supply the body effect raised Vth to about the gate
   drive. Signal switches use nfet_01v8_lvt (L 0.5) with pfet_01v8_lvt
   (L 0.35), at about 5.6 kohm um at tt and 18 kohm um at ss_cold.

DAC sign inverted
   E came out as -Y - V and the loop ran away, because the DAC bottom plates
   move in the E-stage transfer phase, which inverts them. The unit switched by
   dhp and dlp now has its top plate on s2n.

Comparator clock early
   ckcmp rose 0.1 ns before rst2 fell because its path had fewer stages. It
   is now taken from the rst2 line through a nor2 with the enable.

Early-edge lead of 0.16 ns
   clkdlybuf4s25_1 gave too little delay. dlygate4sd3_1, whose delay moves less
   over the corners, is used instead.

p1d delay of 0.68 ns and non-overlap of 0.44 ns
   A third delay gate was added on p1d, and one buf_1 ahead of each
   early-phase buffer.

1.3 Whole modulator
-------------------

Run time of the first whole-modulator deck
   The first dc deck took about 34 CPU seconds a cycle, because its 50 ps
   print step capped the time step and the SPARSE solver was used. KLU, device
   bypass and a 0.5 ns step cap brought a cycle to about 6 s
   (doc/simulation_cost.rst).

Power measure voided
   A ``.meas ... param`` line that used the supply parameter failed to put its
   value back into the deck ("insertnumber: fails"), and the row would have
   been voided. Power is now computed in the control section.

Transient run twice
   With ``.meas`` lines in the netlist and a ``.control`` section that runs
   the analysis, ngspice in batch mode ran the whole transient a second time
   after the control section, doubling the wake bench's time. Every control
   section now ends with ``quit``.

References ahead of the supply
   In the first wake run refp stood at 1.2 V while vdd was still 0, and 3.6 mA
   flowed from refp into the macro through the wells of the refp switches.
   The wake and standby benches now ramp the references with the supply, and
   the datasheet must say that refp may not exceed vdd.

Slow settling tail of both stages
   In the tt search transient of ``signoff sim signoff/cayef.toml trim
   --corner tt --samples 0`` (busy input), V still moves 3 to 7 mV in the last
   2 ns of phase 2 and E 4 to 10 mV in the last 2 ns of phase 1, with a time
   constant of about 2 ns after a slewing start. The b fit then refuses the
   record (V residual 2.3 mV rms against 0.1 mV). A second OTA pass (tail
   600 uA, gm 4.1 mS, output branches 300 uA, 1.28 mA an OTA, A0 72 dB)
   raised the loop crossovers only 25 to 35 % and halved the tail, and the time
   constant stayed near 2 ns, so the tail is not set by the OTA's gm. The loop
   gain falls at 20 dB a decade up to about 30 MHz and then flattens, which
   points at a pole-zero pair in the switch and capacitor network. That pass
   also met a false operating point at ff_hot in its open-loop deck (the
   release devices XB8 to XB12 leave the output stage off) and was not taken.
   With it the same trim search read a V residual of 1.06 mV rms and an E
   residual of 0.067 mV rms, so the fit still refused the record.
   A later transient of 24 cycles at tt (the trim search deck of the CI run
   of commit cce0cfb, sample 1, with the summing and bottom-plate nodes
   saved) located the tail. Every bottom plate (Cx, C2E and the dumping CE
   bank) settles to within about 1 mV in 2 ns of p2 rising, but the V-stage
   summing node s1p - s1n starts 25 mV off virtual ground and decays 15, 10,
   6.5, 4.2, 2.8 and 1.9 mV at 1.5 to 6.5 ns, a time constant of about
   2.3 ns. The tail is therefore the closed-loop settling of the V stage
   itself, about 70 MHz against the 103 MHz that the loop bench gives in
   small signal, and V still moves 1.1 mV a nanosecond at the end of the
   phase. The output common mode jumps about 60 mV at every phase start and
   settles with a similar time constant. By calculation (not simulated), the
   input pair's gate (W 60, L 0.7, about 260 fF) adds to the 1.25 pF on the
   summing node and brings beta from 0.19 to about 0.14, and the second OTA
   pass, which widened the pair to W 96, lost most of its extra gm to the
   same capacitance. The next pass keeps the pair small (shorter L, higher
   current density) and raises the current rather than the width. The trim
   rows stay pending until then.

Overload after the S/H reset
   The SC CMFB has no DC path, so the operating point leaves its control node
   low and both OTAs' outputs near vdd. The refresh capacitors then move the
   control node by only about a tenth of the way each cycle, and while shr
   holds the autozero the common mode stays at 1.6 to 1.7 V. For 5 to 30
   cycles after shr falls the loop overloads (output codes alternating 7 and
   0) before it converges, and a dc run that began its 64 outputs at cycle 8
   read 0.89 % FS at tt (``make run XDC=0.1``) where the same circuit had read
   0.13 % in the sign-off run. The dc bench now starts its outputs at cycle
   40. The fix belongs in the CMFB (a defined start for its control node) and
   is open; the wake bench, which runs the real sequence, shows the recovery.

Dead zone at ss_cold
   At ss_cold the dc runs settle on one constant code (3 for an input of
   -0.09 V), so the error is 1.25 % FS (CI run of commit b819be6). A constant
   code means that the error feedback has lost gain. The lvt transmission
   gates have about 18 kohm um there, so Ron C of the 480 fF C2E branch is
   about 1.4 ns against an 11 ns phase, which alone does not explain it; OTA
   headroom at 1.62 V and the comparator timing at ss_cold are the other
   suspects. The cause is not found yet.

Comparator decisions on numerical noise
   At ngspice's default truncation tolerance one time step could span the
   roughly 100 ps tail discharge of a StrongARM, and the latch then resolved on
   numerical noise, 100 to 165 mV from its threshold. The comparator and
   quantizer block benches run with ``trtol=1``, checked against a fixed 10 ps
   step. The whole-modulator decks keep the default to hold their run time: a
   wrong decision there is a quantizer error that E carries and the loop
   shapes, so the DC figures stand, but they are no check of the comparators.

Defined start of the CMFB control node, first attempt
   A long nfet_01v8 (0.42/20, gate at vdd, about 0.5 Mohm at tt) from the CMFB
   control node to the ibias diode gave the operating point a defined common
   mode, and at tt the loop then settled within about 8 cycles of the S/H
   reset instead of 5 to 30 (dc bench, commit 17a13ba). At ss_cold the device
   is nearly off (Vgs 0.87 V against a threshold raised by cold and body
   effect), the control node was left without any DC path, and the operating
   point failed outright ("singular matrix" at xota2.cmfb). Such a resistor
   also carries current whenever the SC loop balances away from the ibias
   voltage, which costs common-mode accuracy unless T/(R Cs) is small. The
   change was taken out; a switch that ties the node to the diode only while
   the bias starts, or a resistor of several Mohm that conducts at every
   corner, is the next try.
