* ------------------------------------------------------------------------------
* cayef_damper.spice   Switched load for an OTA in autozero
* ------------------------------------------------------------------------------
* In autozero an OTA runs in unity gain with little more than its own wiring on
* the outputs. It then crossed near 560 MHz with a phase margin of 22 deg
* (OTA2) and 35 deg (OTA1) at tt, and the ring left when the autozero switch
* opens was frozen on the summing node as a memory of the previous output. A
* capacitor across the outputs, switched in only during autozero, takes the
* crossover to 226 to 341 MHz at the three corners. It holds the autozero
* level, which is the same every cycle, so it carries no signal from one cycle
* to the next.

.subckt cayef_damper outp outn az vdd vss

* local drivers
* The switch gates are driven here and not from the autozero line, which
* carries the early edge and must stay light. They follow az by two short
* stages, well inside the non-overlap gap, and open after the autozero switch,
* when the outputs are driven and hold no sample.
XIN1 az_b  az   vss vss sky130_fd_pr__nfet_01v8     w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    ; about 210 fF with the switches on (60 fF off), mostly the pfet switch gates
XIP1 az_b  az   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   ; hvt, conducts in power-down
XIN2 az_t  az_b vss vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; about 15 fF of nfet gates with the switches on
XIP2 az_t  az_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; hvt, off in power-down

* switches
* Their resistance in series with C adds a zero that helps the margin. The
* pfet carries the charge at mid-rail at ss_cold, where an nfet of the same
* gate area left OTA2 near 45 deg. Gate area is kept small because the drivers
* switch it every cycle against the active-power limit.
XSP1 outp az_t dp vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32   ; short, little gate to switch
XSP2 outp az_b dp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8  as=8.7  pd=41.16 ps=61.74   ; lvt minimum length, W 40 for OTA2 at ss with low resistors and capacitors
XSN1 outn az_t dn vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32   ; same as XSP1
XSN2 outn az_b dn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8  as=8.7  pd=41.16 ps=61.74   ; same as XSP2

* load
XC dp dn sky130_fd_pr__cap_mim_m3_1 w=28 l=28   ; about 1.7 pF, 3.4 pF on each side for the differential loop

.ends cayef_damper
