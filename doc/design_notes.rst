==================
CAYEF design notes
==================

1. Design failures
==================

Each failure met while the blocks were designed is kept here with its cause
and fix, so the same trap is not walked into twice. Figures are from the
schematic unless a note says the extracted array. Those of sections 1.1 and
1.2 come from the block benches and from design-time decks that were run while
the blocks were drawn up on 2026-12-19 and are not committed; those of
sections 1.3 to 1.5 name their run.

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

1.4 Second OTA and wider switches
---------------------------------

The runs below were made on 2026-12-20 with ``signoff sim signoff/cayef.toml
BENCH --corner C`` on the schematic with wire estimates.

Switches at mid-rail at ss_cold
   A transmission gate of nfet_01v8_lvt (L 0.5) and pfet_01v8_lvt (L 0.35)
   reads about 20 kohm um at 0.9 V at ss_cold, and the lvt nfet alone about
   89 kohm um, so the PMOS carries the gate there (scratch operating-point
   deck, not committed). An lvt nfet at L 0.15 reads worse than at L 0.5, so
   the length stays. The signal switches were widened to W 16 for each 240 fF
   and W 32 on C2E, which holds Ron C to 0.3 ns at ss_cold.

Short pair without a cascode
   An uncascoded nfet_01v8_lvt pair at L 0.15 has gm ro of about 15, so the
   fold node sat near 2.5 kohm and A0 was 44 to 64 dB. The pair is cascoded by
   lvt devices (W 38.4, L 0.3).

PMOS sources at L 0.5
   With about 0.2 V across them at ss_cold their Early voltage was about 2 V
   and A0 was 68 dB. They are L 1.05, and part of the pair current is fed in
   at the pair's cascode nodes by a cascoded copy of the sources, so the fold
   sources carry less current and keep their output resistance.

NMOS side at ff_hot
   The bias current is 1.35 times that of tt there, vdsat reached 0.25 V, and
   A0 at the 0.64 V swing end fell to 57 dB. The NMOS cascodes were widened
   and their gate is set by a replica with a triode device, which tracks the
   corners.

Release detector too weak
   A W 1 sense device lost to its pull-up after a diode length change, and
   the OTA stayed off. It is W 2 against a W 0.42, L 20 pull-up.

CMFB preset by switches to vcm
   vcm is a 16 kohm ladder tap, and the common-mode current of the two OTAs
   pulled it from 0.90 V to 1.21 V at ff_hot, so after release the common
   mode was 200 mV off and decayed over many cycles. While shr is high a small
   continuous-time amplifier (input pair L 8, about 9 uS) now drives the
   control node so that the output common mode equals vcm. At 100 uS the
   common-mode loop during shr had 25 to 47 degrees of margin, because it is
   a double integrator with the sense capacitors.

Slow PMOS reference at start
   9 pF of PMOS gate on vbp, driven by 20 uA, took about 500 ns at ss_cold. The
   reference runs at 60 uA.

Loop gain flat above 30 MHz in the first cut
   This was a pole-zero doublet of the network, not an artefact of the loop
   bench. Switch on-resistance in series with the summing-node capacitors
   makes beta rise above 1/(2 pi Ron C), so the loop gain flattens and the
   phase turns back up, which gave margins above 90 degrees. Changing the ten
   1 GH inductors of the bench to 100 GH changed nothing to four digits, and a
   scratch copy of the first-cut array with every lvt switch four times wider
   gave a clean 20 dB a decade to 300 MHz and 86 degrees. With the widened
   switches little of the doublet is left. The 2.3 ns tail of the first cut
   was the closed loop's own bandwidth (76 MHz and 56 MHz crossovers), which
   the second OTA raises to 127 to 164 MHz.

Settling at ss_cold, open
   With the second OTA the stage settling bench meets at tt and ff_hot and
   misses at ss_cold (V 1951 to 2373 ppm, E 2147 to 4949 ppm against 120). V
   settles with about 1.5 ns and then carries a tail of about 0.8 mV with 15 to
   20 ns while the output common mode, which rose about 65 mV during the step,
   drifts back by 30 mV. The common-mode loop gain in the switched network is
   only 14 to 19 dB against about 50 dB open loop, because in the amplify phase
   the summing-node common mode follows 0.37 of the output common mode (the
   bottom plates are shorted to each other) and the tail's output conductance
   turns that into output current. A tail at L 1 and larger sense capacitors
   did not remove the tail. The dc bench at ss_cold (xdc -0.09) then shows
   stretches of codes 0 7 0 7 and reads 0.433 % FS.

1.5 Drawn array
---------------

b from the extracted capacitances
   The first drawn array was DRC clean and LVS matched, but the array's own
   bench (``signoff run signoff/cayef_array.toml``) read b_caps of 0.966 to
   0.978 over the corners against 1.002 on the schematic. Cf1 and Cf2 carried
   about 4.7 fF and 3.7 fF beyond their share: about 2.5 fF of each is the
   drain-to-source metal inside the layout of the W 12 autozero switch, which
   is in parallel with the feedback capacitor, and the rest is wiring beside
   the summing node. That excess does not track the MIM corner, so b also
   drifted by +0.4 % and -0.5 % from tt. The layout also put 177 fF of wiring
   on each V-stage summing node and 369 fF on each E line, against the 50 fF
   and 53 fF of the estimate.

Wiring of the first pass
   The first pass was 331.7 um x 343.0 um with 7.9 pF of wiring. The second
   pass (188.0 um x 171.5 um, 2.6 pF) shields the summing-node buses from the
   stage-output buses with grounded tracks and draws the autozero switches with
   drain contacts at one end of each finger and source contacts at the other
   under a grounded metal1 strip, which cuts their drain-to-source capacitance
   from 1.11 fF to 0.18 fF at W 12. Cf1 and Cf2 then carry 0.14 fF to 0.28 fF
   beyond their units, and b_caps reads 0.9997 to 1.0014 over the corners.

Bank parity offset in V
   On the extracted second pass the b fit refused the tt search record
   (``signoff sim signoff/cayef.toml trim --corner tt --samples 0``: V residual
   0.69 to 0.83 mV rms, E 0.13 mV). A fit with an even and odd cycle term, run
   on a probed copy of that deck, brought the V residual to 0.17 to 0.19 mV
   and showed a V offset of 1.2 to 1.6 mV that changes sign with the CE bank
   that dumps. While a bank holds, its four nets float and fall about 170 mV in
   common mode, and a p and n difference in their surroundings turns that into
   a differential error: tap had 2.37 fF to s1n where tan had none to s1p, and
   the bank tops differed by up to 5.3 fF to vss. The CE block now stands
   between two dummy columns in the order tap tan tbp tbn tbp tbn tap tan, and
   the p and n nets of each bank match within 0.09 fF in every coupling to the
   summing nodes, the stage outputs and the other bottom plates. The 170 mV
   common-mode fall of a holding bank comes from the charge of the W 16
   switches as they open and is still there, so the array stays sensitive to
   such asymmetries.

1.6 Clock generator and DAC drivers
-----------------------------------

These notes come from the block benches (``signoff sim signoff/cayef.toml
clockgen`` and ``quantizer`` at each corner) on 2026-12-20.

Kit cells under the widened switches
   With the extracted wire loads the kit buffers gave edges of 0.88 ns to 1.21
   ns and a phase gap of 0.32 ns to 0.34 ns at ff_hot. The generator is now built
   from hand-written gates whose gap and early-edge delays come from
   long-channel pull-downs (L 1.2 to 1.6), with the same number of stages on the
   early and late paths so that the lead depends on that one delay. Edges are
   0.21 ns to 0.26 ns and the gaps 0.52 ns or more at every corner.

Extra stages on the late path
   The lead reached 0.48 ns to 0.54 ns at ss_cold, because short-channel stages
   drift with the corner. Both paths now have the same stage count.

Delay elements at L 4 to 6
   The delay still varied 1.7 times from ff_hot to ss_cold, because the
   compensation of cold mobility works only near L 1 to 2. p1d uses an L 2
   stage with a small gate capacitor.

Standard-vt PMOS in stages that are off when disabled
   They drew 1.2 uA at ff_hot with the clock stopped. They are hvt.

Run time
   The hand-written blocks have 281 fewer devices (the core has 883 with the
   first-cut OTA), and each Newton iteration costs 19 % less, but the sharper
   edges raised the time points from 11,208 to 14,724 in the dc deck at tt, so
   a whole-modulator run is only 8 % cheaper (394 s to 399 s against 430 s to
   435 s of CPU for 74 cycles, two hand runs of each side by side).

1.7 Third OTA
-------------

Common-mode offset from the refresh switches
   The 15 ns to 20 ns common-mode tail of section 1.4 came from the SC CMFB's
   refresh switches. Their standard-vt PMOS (W 1) barely conducted above 1 V at
   ss_cold, so the refresh of the V stage followed its lower output only, and
   the output common mode sat 40 mV to 65 mV high. The refresh and charge
   sharing switches are lvt on both sides and W 2. The tail is 800 uA and the
   pair W 115.2, 1.41 mA an OTA at tt.

   ``signoff sim signoff/cayef.toml settle --corner C`` on the extracted array
   (2026-12-20, commit dd45f1c) then read V errors of 13.5, 1973 and 32 ppm and
   E errors of 485, 8148 and 294 ppm at tt, ss_cold and ff_hot. The common-mode
   tail is gone from the ss_cold record, where V now settles as one
   exponential of about 1.8 ns (1.05 ns at tt), and E carries a slower tail of
   about 2 ns at tt and 4 ns at ss_cold, the RC of the trim bits. ``ota_gain``
   reads gm of 6.55 mS at tt and 5.98 mS at ss_cold and A0 of 77.5 dB at both.

Planted pair fault with the third OTA
   With the wider pair the fault of tests/faults/pair_past_cascode.patch no
   longer lowers A0 at the output common mode (75.2 dB to 75.5 dB in scratch
   runs of ota_gain on a patched copy), because the starved branch still
   gains at mid-swing. The swing ends read 48.5 dB at ss_cold, 52.6 dB at tt
   and 59.7 dB at ff_hot, so the fault now names the ota_a0_swing row.

1.8 b fit with mismatch
-----------------------

CE bank offsets and gains
   With mismatch samples the tt search records of ``signoff sim
   signoff/cayef.toml trim --corner tt --samples 2`` (2026-12-20, commit
   dd45f1c, extracted array) read V residuals of 0.62 and 0.76 mV rms, alternating in sign from
   cycle to cycle. The two CE banks inject different charge as their W 16
   switches open, and they differ in gain by 0.09 % to 0.25 %. The V fit now
   carries an alternating offset and one g2 for each bank, the E fit an
   alternating offset, and b is taken with the mean of the two g2. The same
   records then read 0.044 to 0.094 mV.

Standard error of b
   A residual under 0.1 mV rms over 14 to 18 cycles still leaves b uncertain
   by about 0.1 %. The fit refuses b whose standard error exceeds 0.1 %.

Solver tolerance and window length
   On the nominal sample, records of 110 cycles at reltol 1e-3 and 1e-4 read
   b apart by up to 0.26 % in the second window and GV apart by 0.19 %, and
   the V residual grew from about 0.07 mV over 18 cycles to 0.11 to 0.17 mV
   over 50 (hand runs on copies of the trim deck, section 2 of
   doc/simulation_cost.rst). The records therefore carry an effect that the
   fit does not model, and its cause is not found yet. The record lengths and
   the trim deck's tolerances were left as they are.

1.9 V stage at ss_cold
----------------------

Runs of ``signoff sim signoff/cayef.toml settle``, ``loop``, ``ota_gain``,
``bias``, ``standby`` and ``dc`` on the extracted array on 2026-12-20, and
copies of the settle deck with the inner nodes saved.

Load of the CV branch and pair current
   At ss_cold the V stage settled as a main mode of about 1.5 ns plus a
   slower part of about 2.8 ns, which together left 1973 ppm of a 512 mV
   step. An AC closed-loop analysis of the V network read one pole at 110 MHz
   at ss_cold and 148 MHz at tt, where the loop bench's crossover reads 138
   MHz at both. Gating the CV branch off raised it to 202 MHz, a 1.3 times
   larger tail to 158 MHz, and switches four times wider lowered it, so the
   limit is OTA1's pair current against the load of CV, not the switches. The
   slower part came with large steps while only the OTA's common-mode bias
   nodes were still moving. The tail is 1.16 mA, the pair W 134.4, and OTA1
   gets 23 uA of bias where OTA2 gets 20 uA (9.9 mS at tt, 9.0 mS at
   ss_cold). V then reads 39, 211 and 36 ppm at tt, ss_cold and ff_hot, at
   6.74 mW of active power.

OTA2's autozero loop
   Sizings with still more pair current met the V row at ss_cold (93 ppm) but
   made OTA2's autozero loop ring in phase 2 with a period of about 4 ns at
   tt, which reaches V through CV (379 ppm). The loop bench covers neither
   autozero loop.

1.10 Phase timing at ss_cold
----------------------------

Non-overlap path
   At ss_cold both phases lost active time in the clock generator's
   non-overlap path. The gap was built from a long-channel pull-down and
   five short-channel stages, which slow about 1.9 times from ff_hot to
   ss_cold, so a gap of 0.52 ns at ff_hot grew to 0.86 ns and 1.03 ns at
   ss_cold, and p2 closed 0.34 ns after rst2 because its late line was
   heavily loaded behind a weak hvt pull-up. The start NORs and gap-detect
   inverters are faster, the late-line pull-ups wider, the edge2 pull-up
   weaker, and the gap pull-downs shorter (L 1.1 and 1.25). The clockgen bench,
   a schematic block bench (``signoff sim signoff/cayef.toml clockgen`` and the crossed
   configuration, 2026-12-20) reads gaps of 0.56 ns at tt, 0.76 ns to 0.78 ns
   at ss_cold, 0.52 ns to 0.53 ns at ff_hot and 0.505 ns at ss_high_cold, and
   each phase gains about 0.27 ns at ss_cold. The early-edge lead at
   ss_high_cold is 0.249 ns, against 0.236 ns before and the plan's 0.3 ns.
   A delay that does not slow with the corner, for example one set by a
   current from the bias block, would need a new port. The bench's DAC budget
   fell by 0.12 ns to 0.28 ns at every corner (0.625 ns at ss_high_cold), and
   it was not checked against what the DAC drivers need beyond the settle and
   dc runs of the whole modulator.

1.11 E stage on the extracted array
-----------------------------------

Common-mode kick on the tail gate
   On the extracted array the E stage's slow tail was mostly common mode.
   When phase 1 starts, the E summing nodes' common mode jumps by 24 mV to
   35 mV, and XT's gate-drain capacitance passes it to the tail gate, which
   was fed from a 20 uA diode with about 4 pF of gate and recovered with
   about 12 ns, taking vbp and vbpc along. The E stage's common-mode loop
   crosses at only 13 MHz to 14 MHz, so the output common mode drifted, and
   the PMOS and NMOS DAC reference switches turned that drift into a
   differential error. The OTA's reference diode now runs at 60 uA (69 uA for
   OTA1), three times the current with every copy's current unchanged. In
   ``signoff sim signoff/cayef.toml settle`` runs on 2026-12-20 (before the
   clock generator of section 1.10) E then read 41, 199 and 72 ppm at tt,
   ss_cold and ff_hot, and V 19, 230 and 17 ppm, at 6.91 mW of active power
   at tt (``dc --at xdc=-0.09``).

E stage at ss_cold
   At ss_cold the DAC bottom plates reach their levels only 5.5 ns to 6 ns
   into phase 1, after the late comparator decision and the delayed DAC edge,
   and E then settles as one exponential of about 1.8 ns, without slewing or
   ringing. A copy with 25 % more OTA2 current read 109 ppm, which would cost
   about 0.5 mW, more than the power limit leaves.

BSIM error in hand runs at ss_cold
   Hand runs of copies of the ss_cold settle deck stopped on a BSIM fatal
   error on XD2 (W 0.42, L 20, "Pclm not positive"), which the runs made
   through signoff do not meet. The cause was not found.

1.12 Autozero loops
-------------------

With the OTA of section 1.7 and the trim switches of bit k at W 2^k, the tt
search record of the nominal sample read an E residual of about 0.04 mV.
With the OTA of 1.16 mA tail it read 0.278 mV, and with the 60 uA reference
diode 0.198 mV (``signoff sim signoff/cayef.toml trim --corner tt --samples
0``, 2026-12-20, extracted array). A refit with E(n-1) and V(n-1) added to the
E equation showed that E kept about 0.8 % of E(n-1) and 0.2 % of V(n-1).

Copies of that deck with the inner nodes saved (27 cycles, tt) traced it to
OTA2's unity-gain autozero loop in phase 2, which rang at about 670 MHz with
a Q of about 2.7, because the present OTA has more pair gm and less
output-cascode current than that of section 1.7. At the trim deck's 0.5 ns
step cap the trapezoidal rule hardly damps that ring, so 1.4 mV was left in
the last 2 ns of phase 2 where the circuit holds 0.09 mV, and s2 froze that
state when rst2 opened. A 0.1 ns step cap read an E residual of 0.026 mV on
the same deck, at about 50 % more CPU time.

The loop bench now also breaks each OTA's loop in its autozero network (OTA1
in the network of phase 1, OTA2 in that of phase 2). With a negligible load
on the outputs (a 1 um square capacitor behind W 4 switches) the margin was
22 deg for OTA2 at 597 MHz and 35 deg for OTA1 at 568 MHz at tt (copies of
the loop deck, 2026-12-20). A damper
(``spice/cayef_damper.spice``) puts a capacitor across the outputs through
lvt transmission gates only while the autozero switch is closed. It holds the
autozero level, which repeats every cycle, so it carries no signal between
cycles. The switch resistance in series adds a zero, so the margin depends on
the switch as much as on the capacitor, as the loop-deck copies of the
following table show.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Switches
     - Margin OTA1 / OTA2
   * - 0.3 pF
     - transmission gate W 4 (L 0.5 and 0.35)
     - 48 / 33 deg at tt
   * - 0.6 pF to 1.35 pF
     - transmission gate W 4
     - 50 / 34 deg at tt
   * - 1.35 pF
     - transmission gate W 16
     - 71 / 63 deg at tt, 59 deg for OTA2 at ss_cold
   * - 1.7 pF
     - transmission gate W 32
     - 67 to 90 / 69 to 77 deg at the three corners
   * - 1.7 pF
     - nfet W 32 or W 48, L 0.15, alone
     - 42 to 45 deg for OTA2 at ss_cold
   * - 1.7 pF
     - nfet W 8 L 0.15 and pfet W 32 L 0.35
     - 73 / 71 deg at tt, 88 / 68 deg at ss_cold, 69 / 70 deg at ff_hot

The last row is drawn. Its nfet is short because the drivers switch the gate
area every cycle, and the pfet carries the charge at mid-rail at ss_cold.
Two inverters in the damper drive the gates from the autozero line, which
carries the early edge and must stay light. ``signoff sim
signoff/cayef.toml loop`` at the three corners (commit ec2748a) reads the
margins of the last row with crossovers of 258 to 351 MHz, and the project
rows ``az_pm_v_stage`` and ``az_pm_e_stage`` hold them to 60 deg. Active
power at tt rose from 6.92 mW to 6.94 mW (``dc --corner tt --at
xdc=-0.09``). The settle bench reads V 49 and 12 ppm and E 59 and 80 ppm at
tt and ff_hot.

On the nominal sample the trim records at tt then read E and V residuals of
0.042 and 0.060 mV, with a standard error of b of 0.047 % (``trim --corner tt
--samples 0``, commit ec2748a).

1.13 Trim windows and the code step
-----------------------------------

The first cycles after the S/H reset pull b down. A 70-cycle record of the
nominal sample with code 1000 (a copy of the trim deck with a 0.3 pF damper
on OTA2 only, tt) read b of 1.0022 in the window of cycles 4 to 26 against
1.0039 over cycles 4 to 70, while the windows of cycles 8 to 30 and 12 to 34
read 1.0044 and 1.0043 with standard errors of 0.059 % and 0.037 %. Three
other tt records of damper variants moved the same way, by 0.07 % to 0.32 %,
when their window start went from cycle 4 to cycle 8. Each window of the
trim bench therefore starts at cycle 8, four cycles after the S/H reset
ends, or at the code switch, and holds 26 cycles, of which the fit skips the
first four.

Windows of this length carry standard errors of b of 0.03 % to 0.08 %, so a
step measured between codes 1000 and 1100 in two such windows is uncertain by
about 0.02 % a code, where the designed step (2 x 0.24 fF of C2E against
240 fF of Cf1) is held by the bridge ratio of one unit size. The search at
tt therefore measures b at code 1000 alone and sets the code from the
designed step of 0.2 %, and the corner record measures b with the chosen
code. On the nominal sample at tt, code 1000 read 1.0039 and code 0110 read
0.9996, a step of 0.22 % a code.

1.14 DAC timing at ss_cold
--------------------------

With the dampers the settle bench at ss_cold met a V step of 469 mV (the step
depends on the loop's history) and read E 1,970 ppm. Copies of the deck with
the inner nodes saved showed where phase 1 went. The comparators had decided
before p1 rose, but the DAC enable p1d came 1.1 ns to 1.2 ns after p1, from a
long-channel delay (W 0.42, L 2 into about 17 fF), the comparator clock gate
gave the seven tails a 0.67 ns edge, and the bottom plates then reached their
levels within 1 mV only 6.8 ns to 8.0 ns after the clock edge. The delay is
now a W 1.2, L 0.7 pull-down into about 9 fF, so p1d follows p1 by 0.13 ns at
ss_cold (0.11 ns at tt and 0.09 ns at ff_hot), the clock gate and the DAC
enable gate are wider, and the comparator's output buffers and latch pull-ups
are twice as wide. The comparators still fire after rst2 falls. The comparator
bench reads a decision of 0.78 ns at 1 mV at ss_cold, the quantizer bench
trip errors within 3.9 mV and no DAC error, and the clockgen bench an
early-edge lead of 0.333 ns at ss_cold (``signoff sim signoff/cayef.toml
comparator``, ``quantizer`` and ``clockgen`` on copies, 2026-12-20).

The bottom plates now settle 5.3 ns to 6.7 ns after the clock edge, and E
reads 460 ppm at ss_cold (against 1,970), 69 ppm at tt and 61 ppm at ff_hot,
at 6.951 mW of active power. What is left at ss_cold is the refn switches of
the DAC (nfet W 1, which pull a plate from about 0.92 V to 0.6 V at only
0.15 V/ns to 0.2 V/ns there) and OTA2's own time constant of about 1.85 ns.
Two experiments with ideal edges bound what the clock and quantizer can still
give: p1d at p1 with the old comparator read 440 ppm, and a DAC enabled as
soon as p2 falls about 317 ppm. Moving 1 ns from phase 2 to phase 1 would
take V to about 122 ppm. The row needs a faster OTA2 or wider refn switches
in the drawn array.

The faster comparator clock also mended most of what the review of section 3
of ``doc/design_review.rst`` found in the quantizer (R12). With the 0.67 ns
edge the comparators in the running loop read V as if their thresholds were
1.3 to 1.4 times too wide, because their kickback pulled the V lines' common
mode from 0.88 V to 0.80 V while the ladder taps held 0.9 V. In the nominal
tt trim record the decisions that differ from an ideal flash on the held V
fell from 14 of 20 to 0 of 20, and E from 128 mV to 51 mV rms (43 mV is
ideal). At ss_cold 22 of 46 still differ (E of 86 mV rms). With E smaller the
b fit has less to work with, and the standard error of b of the nominal tt
record rose from 0.047 % to 0.076 %.

1.15 Open at ss_cold
--------------------

The OTA2 damper makes the E stage worse at ss_cold. The review of section 3
of ``doc/design_review.rst`` (R7) ran the 60-cycle ss_cold corner deck of the
trim bench with and without the dampers (commit ec2748a) and read E residuals
of 0.514 and 0.422 mV against 0.117 and 0.080 mV, with a memory of 0.40 % of
V(n-1) in E. At ss_cold the DAC levels still arrive late in phase 1, so the
autozeroed node still moves late in the phase, and the damped loop follows it
less closely. The damper stays, because without it the tt and ff_hot records
keep the ring of section 1.12 and no b is measured at any corner. The cause
is to be removed at the DAC and OTA2 (section 1.14), not in the damper.

In the clean-clone CI runs of commits 8cc53e3 and a52bb4f the ss_cold corner
deck of mismatch sample 7 found no operating point by gmin or source stepping
and went on to a transient operating point, and the trim run gave no b for
that sample. A rerun of the same deck by hand was stopped after 120 s still
in that state. The cause was not traced. Hand runs in section 1.11 met a
BSIM error on XD2 of the OTA at ss_cold, which may be the same device. In the
clean-clone CI run of commit afc922c, with the damper switches of section
1.16, every ss_cold deck gave a record (the deck of sample 7 again fell back
to ngspice's transient operating point, which this time finished), and the
fit refused all eight.

1.16 Crossed corners
--------------------

The block benches were run again at the four crossed corners of
``signoff/cayef_crossed.toml`` on the circuits of commit 19c4546 (``make
crossed`` and ``signoff sim signoff/cayef_crossed.toml BENCH --corner C``,
2026-12-21; doc/crossed_corners.rst). Four things failed there.

The bias bench read a start-up of 760.6 ns at ss_cold_rc_low (ss, 1.62 V, -40
C, low resistors and capacitors) against 500 ns. The bench held both OTAs in
their autozero connection with nothing on their outputs, and copies of the
deck with the outputs saved showed both OTAs ringing with 0.26 V to 0.35 V
differential at the three corners and 0.33 V at ss_cold_rc_low (at about 545
MHz there), where the ring reached the sensed bias currents. In the core each
OTA has its damper and the array on its outputs in autozero. At
ss_cold_rc_low the copies with the dampers alone still rang at about 1.2 GHz
with 0.12 V, and those with 1 pF on each output, with or without the dampers,
did not ring. The bench now has both, and reads 146 ns to 179 ns at the three
corners and the four crossings.

The loop bench read OTA2's margin in autozero as 56.0 deg at ss_cold_rc_low
against the 60 deg of ``az_pm_e_stage``. There the constant-gm bias gives
OTA2 a gm of 12.3 mS (8.9 mS at ss_cold) and the damper capacitor is at its
low corner, so the autozero loop crossed at 487 MHz. Copies of the damper
read the results in the following table (loop bench at ss_cold_rc_low, and
the settle bench at ss_cold, 2026-12-21).

.. list-table::
   :header-rows: 1

   * - Damper copy
     - OTA2 in autozero at ss_cold_rc_low
     - E at ss_cold (settle bench)
   * - as committed (pfet switches W 32)
     - 56.0 deg
     - 460 ppm
   * - capacitor 31 um square, about 2.1 pF
     - 56.2 deg
     - not run
   * - nfet switches W 16
     - 57.2 deg
     - not run
   * - pfet switches W 36
     - not run
     - 460 ppm
   * - pfet switches W 40
     - 61.5 deg
     - 440 ppm
   * - pfet switches W 44
     - 63.9 deg
     - 1,238 ppm
   * - pfet switches W 48
     - 66.0 deg
     - 1,191 ppm

At ss_cold_rc_low the loop crosses where the damper is mostly its switch
resistance, so a larger capacitor does nothing and a lower resistance helps.
With pfets of W 44 and W 48 the settle deck took another path through its
codes (an E step of +25 mV and +15 mV against -103 mV to -110 mV), and E at
ss_cold read about 0.61 mV against 0.21 mV. The pfets are now W 40: the loop
bench reads OTA2 at 61.5 deg at ss_cold_rc_low and 69.7 to 73.6 deg at the
three corners (71.1 at tt, against 70.8), and OTA1 at 68.1 to 91.2 deg at the
three corners; the settle bench reads E of 73, 440 and 67 ppm at tt, ss_cold
and ff_hot (69, 460 and 61 before), and the dc bench 6.954 mW at tt (6.951
before). The margin at ss_cold_rc_low is thin, and a row of
``signoff/cayef_crossed.toml`` now holds it in CI.

The OTA bench's operating point at the low end of the swing failed gmin and
source stepping at ss_cold_rc_low, and ngspice's transient fallback left both
outputs at 1.55 V, so the bench printed a margin of -322 mV beside a gain
read at a mirrored point. Starting guesses for the two outputs (``.nodeset``)
now bring it to the same point as the high end (margin 59 mV, 77.4 dB); the
other corners read as before.

The OTA's gain at the ends of the V-stage swing is 54.8 dB at ff_low_hot (ff,
1.62 V, 85 C, low resistors and capacitors) against 70 dB. At 1.62 V the top
of the swing, 1.16 V, leaves 0.46 V for the PMOS source and its cascode.
There the constant-gm bias runs the OTA at 1.26 times its tt current (2.27 mA
against 1.80 mA), the two devices need 0.228 V and 0.198 V of vdsat, and the
cascode-gate diode XB4 leaves XB5 in triode with vbpc at 0.11 V, so the
output stack is 107 mV short of saturation. Three attempts are recorded in
``signoff/attempts/`` as patches with their runs: an ideal cascode gate reads
at most 61.9 dB; lower current density in the output stack, with 10 % less
current in its sources, reads 72.5 dB but halves the fold pole (1,046 MHz to 528 MHz at tt),
and the loop bench then reads 51.0 and 46.0 deg in autozero; with the
cascodes kept to hold the fold pole it reads 68.9 dB, and with the W 40
damper switches that attempt and a copy that reaches 71.0 dB read 55.9 and
53.9 deg for OTA2 in autozero at ss_cold_rc_low. More OTA current is not in
the active-power limit (6.954 mW of 7 mW at tt). The architecture's other
remedy, a lower output common mode, also lowers the input common mode through
the autozero switches: at 0.825 V the OTA bench at ss_cold read 103 mV across
the tail against the 150 mV that the architecture asks. The row
``ota_a0_swing`` of ``signoff/cayef_crossed.toml`` therefore stays unmet at
54.8 dB, recorded as out of reach and listed on ``signoff/pending``.

1.17 Quantizer decisions at ss_cold
-----------------------------------

The misreadings of ``quantizer_thresholds`` were traced with copies of the
trim deck's circuit: the nominal sample, code 1000, the trim bench's busy
input, 40 cycles, the extracted array, at tt, ss_cold and ff_hot, with the V
lines, the ladder taps, the comparator clock and the seven comparator outputs
saved (ngspice by hand on the cells and the ss_cold header that ``signoff sim
signoff/cayef.toml dc`` wrote, with tt and ff_hot headers edited from it,
2026-12-21). Each of the 32 codes after cycle 8 was compared with an ideal
flash on V at the falling edge of rst2, where the E stage samples V. With the
committed circuit 15 of the 32 codes differ at ss_cold, and 12 of the 224
comparator decisions are wrong by more than 10 mV; at tt and ff_hot one code
differs, by less than 10 mV. Every wrong decision at ss_cold reads V as nearer
zero than it is.

The cause has two parts.

Comparator
   The comparator sets vp + rn against vn + rp on one tail. At the outer
   thresholds the two inputs of a side are up to 450 mV apart, the tail
   follows the higher one, and the lower device carries little current (at
   ss_cold almost none). The decision then rests on the higher V line against
   its tap and moves by twice any difference between the common mode of the V
   lines and that of the taps. The comparator alone, with its inputs 45 mV
   below the taps' common mode (ideal sources, a ramp over 100 cycles), moved
   its +450 mV trip point by 91 to 93 mV at the three corners and its +150 mV
   trip point by 33 to 67 mV.

Common mode of the V lines
   The V lines are not at the taps' 0.9 V when the comparators decide. The SC
   CMFB holds OTA1's outputs at vcm + (cmfb - vbn), and the sinks need a gate
   21 to 28 mV below vbn at the three corners (the OTA's operating point with
   that relation imposed), so in the loop the lines sat at 0.877 V at tt and
   0.880 V at ss_cold before each decision. During the decision the common
   mode rises by 16 to 22 mV as the comparator clock rises and then falls by
   about 100 mV at tt and 70 mV at ss_cold as phase 2 ends. At tt the
   comparators decide in about 0.3 ns, before the fall. At ss_cold they take
   about 0.8 ns, the comparator clock rises only about 0.1 ns before p2 falls,
   and the decision runs into the fall (0.892 V to 0.824 V). A diagnostic copy
   that ran the E stage's V-sampling switches (XMV in
   ``spice/cayef_array.spice``) from p2 delayed by about 0.7 ns cut the fall
   within the decision at ss_cold to 38 mV and left 11 decisions wrong by more
   than 10 mV. A copy with behavioural comparators that decide without
   kickback (the difference of their inputs held at the clock edge) showed the
   same movement: a rise of 32 mV at tt and 9 mV at ss_cold, then a fall of 95
   mV and 52 mV. The movement therefore comes from the switched network at the
   end of phase 2, and not from the comparators' kickback, which section 1.14
   and R12 of ``doc/design_review.rst`` had named. The phase-2 switches other
   than XMV were not separated.

The copies in the following table were run the same way. Each cell gives the
codes that differ from the ideal flash, of 32, and the comparator decisions
wrong by more than 10 mV, of 224.

.. list-table::
   :header-rows: 1

   * - Copy
     - tt
     - ss_cold
     - ff_hot
   * - as committed
     - 1, 0
     - 15, 12
     - 1, 0
   * - comparator input devices lvt (W 2, L 0.2)
     - 0, 0
     - 10, 8
     - not run
   * - lvt input devices and a tail switch of W 8
     - 5, 3
     - 15, 13
     - not run
   * - OTA reference XB7 of W 10.2 (the outputs within 3.6 mV of vcm at the
       three corners, against 21 to 28 mV below)
     - 5, 2
     - 7, 7
     - not run
   * - lvt input devices and XB7 of W 10.2
     - 5, 2
     - 2, 1
     - 6, 1
   * - lvt input devices and XB7 of W 9 (outputs about 11 mV below vcm)
     - 3, 0
     - 6, 5
     - 2, 0
   * - lvt input devices of W 1, L 0.15, and XB7 of W 10.2
     - 7, 4
     - 3, 1
     - not run
   * - each comparator input held on its own gate from rst2 falling, lvt
       transmission gates of W 0.5 and 1
     - 3, 0
     - 19, 28
     - 0, 0
   * - the same with transmission gates of W 2 and 4
     - 1, 0
     - 18, 18
     - not run
   * - as committed, XMV on the delayed p2 (diagnostic only)
     - 0, 0
     - 14, 11
     - not run
   * - lvt input devices and lvt latch nfets (decision 0.56 ns at ss_cold
       against 0.78 ns)
     - 1, 0
     - 9, 6
     - not run
   * - the same with XB7 of W 10.2
     - 5, 2
     - 7, 6
     - 3, 1
   * - the same with XB7 of W 9
     - 3, 2
     - 9, 6
     - 2, 0
   * - behavioural comparators without kickback (diagnostic only)
     - 0, 0
     - 1, 0
     - not run

The decision times of the lvt-latch copy are those of the comparator bench
(``signoff sim signoff/cayef.toml comparator`` on a scratch clone holding that
copy, 2026-12-21: 0.30, 0.56 and 0.23 ns at tt, ss_cold and ff_hot); the
0.78 ns of the committed comparator is that of section 1.14. A held gate takes a charge
from its switch that depends on its level: at ss_cold the switches of W 2 and
4 pulled a gate held at 0.73 V down by 0.2 V and one held at 1.04 V by 0.02 V,
where the pfet conducts little at the lower level. Holding the inputs would
need capacitors that load the V lines far more than the comparators do.

The copy with lvt input devices and XB7 of W 9 was also run through ``signoff
sim signoff/cayef.toml`` with the comparator and quantizer benches at the
three corners, the settle bench at the three corners, the standby bench at
ff_hot and the trim bench at ss_cold (``--samples 0``), 2026-12-21. The
quantizer bench's outer trip points moved from 0.1 mV to 11.3 mV at tt and
ff_hot (3.9 mV at ss_cold, as before). Its inputs are driven from 50 ohm, so
this points to the taps, behind about 7 kohm and 0.5 pF, taking a larger kick
from the lvt devices. The settle bench at ss_cold took another path through
its codes (an E step of +30 mV against -103 mV) and read E 1,261 ppm against
440, as the damper copies of W 44 and W 48 in section 1.16 did, so the
committed figure of that row holds for one path only. The trim bench's ss_cold
record was still refused by the fit (E residual 0.647 mV rms, V 0.277 mV).
Standby read 0.039 uA at ff_hot and the comparator's decision 0.795 ns at
ss_cold.

No copy is kept. The one run further, lvt input devices with XB7 of W 9,
clears most of the ss_cold misreadings but moves the quantizer bench's trip
points to 11 mV at tt and ff_hot, and it gives no b at ss_cold, where the E
stage still settles late (``settle_e_stage``). A mend has to give the
comparators the same common mode on the V lines and the taps during the
decision at every corner, or let both devices of each side decide: the
comparators deciding before the phase-2 switches open, a preamplifier, the
references and V stored on input capacitors, or a common-mode correction of
the V lines timed with the decision. At ss_cold the comparator clock now leads
p2 by only about 0.1 ns, and a larger lead takes time from phase 1, where the
E stage already settles late. Each changes the quantizer or the clock
generator, and 0.046 mW is left under the active-power limit.
