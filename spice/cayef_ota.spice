* ------------------------------------------------------------------------------
* cayef_ota.spice   Folded-cascode OTA with switched-capacitor CMFB
* ------------------------------------------------------------------------------

.subckt cayef_ota inp inn outp outn ibias vcm p1 p1_b p2 p2_b shr vdd vss

* ------------------------------------------------------------------------------
* Bias from ibias
* ------------------------------------------------------------------------------

* reference diode and NMOS copies
XB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32   ; 60 uA, so that the tail gate recovers from kicks within a phase
XB1 vbp   ibias vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32   ; XB0 size, 60 uA so that vbp slews in time at start
XB5 vbpc  ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   ; 2/3 of XB0, 40 uA into the PMOS cascode diode

* PMOS reference, a replica of one source and its cascode at 60 uA
XB2 pmid vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=54   l=1.05 nf=6 ad=7.83  as=10.44 pd=55.74 ps=74.32   ; XP1 / 7.2, same current density
XB3 vbp  vbpc pmid vdd sky130_fd_pr__pfet_01v8 w=37.6 l=0.5  nf=4 ad=5.452 as=8.178 pd=38.76 ps=58.14   ; near XPC1 density, so that pmid sits near the fold node

* PMOS cascode gate
XB4 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.5 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18   ; puts the fold nodes 0.25 V below vdd at ss_cold

* sink reference, also the CMFB reference
XB6 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18  l=1.05 nf=2 ad=2.61  as=5.22  pd=18.58 ps=37.16   ; XB2 / 3, 20 uA
XB7 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=1.4  nf=1 ad=2.262 as=2.262 pd=16.18 ps=16.18   ; XS1 / 10.8, same current density

* NMOS cascode gate
XB8  vbnc vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=18   l=1.05 nf=2 ad=2.61   as=5.22   pd=18.58 ps=37.16   ; XB2 / 3, 20 uA
XB9  vbnc vbnc xnc vss sky130_fd_pr__nfet_01v8 w=18.8 l=0.38 nf=4 ad=2.726  as=4.089  pd=19.96 ps=29.94   ; XNC1 / 8.9, near XNC1 current density
XB9B xnc  vbnc vss vss sky130_fd_pr__nfet_01v8 w=1.54 l=1.4  nf=1 ad=0.4466 as=0.4466 pd=3.66  ps=3.66   ; in triode, holds the sinks 0.1 V above saturation

* input cascode gate
XB10 vbic vbp  vdd vdd sky130_fd_pr__pfet_01v8     w=9    l=1.05 nf=1 ad=2.61   as=2.61   pd=18.58 ps=18.58   ; XB2 / 6, 10 uA
XB11 vbic vbic xic vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.3  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   ; XIC1 / 19, same current density
XB12 xic  vbic vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   ; in triode, sets the pair drains near 0.5 V

* Release. With ibias at zero, XD1 lets go of sense, live falls and the PMOS
* gates are pulled to vdd, and the CMFB control node to vss, so no large gate
* floats. Nothing here feeds back to ibias, so there is no second state.
XD1 sense ibias vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.5 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58   ; about 3 uA while ibias flows
XD2 sense vss   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak pull-up, well under 1 uA
XD3 live  sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; inverter, l 1 to leak little
XD4 live  sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; inverter, l 1 to leak little
XD5 vbp   live  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58   ; shuts the PMOS sources
XD6 vbpc  live  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58   ; shuts the PMOS cascodes
XD7 cmfb  sense vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58   ; shuts the sinks

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------

XT   tail  ibias vss  vss sky130_fd_pr__nfet_01v8     w=738   l=0.5  nf=123 ad=107.88 as=107.88 pd=779.96 ps=779.96   ; 20.5x XB0, 1.16 mA at tt from 60 uA, 0.16 V across it at ss_cold
XI1  casn  inp   tail vss sky130_fd_pr__nfet_01v8_lvt w=134.4 l=0.15 nf=21 ad=20.416 as=20.416 pd=147.18 ps=147.18   ; 9.9 mS at tt from 69 uA, 87 fF of gate, wide for gm/Id near weak inversion
XI2  casp  inn   tail vss sky130_fd_pr__nfet_01v8_lvt w=134.4 l=0.15 nf=21 ad=20.416 as=20.416 pd=147.18 ps=147.18   ; same as XI1
XIC1 foldn vbic  casn vss sky130_fd_pr__nfet_01v8_lvt w=38.4  l=0.3  nf=6  ad=5.568  as=7.424 pd=40.14  ps=53.52   ; about 280 uA, lifts the pair output resistance
XIC2 foldp vbic  casp vss sky130_fd_pr__nfet_01v8_lvt w=38.4  l=0.3  nf=6  ad=5.568  as=7.424 pd=40.14  ps=53.52   ; same as XIC1

* The pair's current is largely supplied at its cascode nodes by a cascoded
* copy of the PMOS sources, so the sources at the fold nodes carry less current
* and keep their output resistance.
XJ1  injn vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=270 l=1.05 nf=30 ad=39.15 as=41.76 pd=278.7  ps=297.28   ; 5x XB2, 300 uA, leaves 280 uA in XIC1 for its gm
XJ2  injp vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=270 l=1.05 nf=30 ad=39.15 as=41.76 pd=278.7  ps=297.28   ; same as XJ1
XJC1 casn vbpc injn vdd sky130_fd_pr__pfet_01v8 w=143 l=0.5  nf=13 ad=22.33 as=22.33 pd=158.06 ps=158.06   ; XPC1 size, holds XJ1 in saturation
XJC2 casp vbpc injp vdd sky130_fd_pr__pfet_01v8 w=143 l=0.5  nf=13 ad=22.33 as=22.33 pd=158.06 ps=158.06   ; same as XJC1

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------

* PMOS sources and cascodes
XP1  foldn vbp  vdd   vdd sky130_fd_pr__pfet_01v8 w=387 l=1.05 nf=43 ad=57.42 as=57.42 pd=408.76 ps=408.76   ; 7.2x XB2, 430 uA, l 1.05 for output resistance
XP2  foldp vbp  vdd   vdd sky130_fd_pr__pfet_01v8 w=387 l=1.05 nf=43 ad=57.42 as=57.42 pd=408.76 ps=408.76   ; same as XP1
XPC1 outn  vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=143 l=0.5  nf=13 ad=22.33 as=22.33 pd=158.06 ps=158.06   ; 180 uA at tt, 115 uA at ss_cold from 69 uA
XPC2 outp  vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=143 l=0.5  nf=13 ad=22.33 as=22.33 pd=158.06 ps=158.06   ; same as XPC1

* NMOS cascodes and sinks
XNC1 outn  vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=168 l=0.38 nf=20 ad=24.36 as=26.796 pd=173.8 ps=191.18   ; wide for the 0.64 V swing end at ff_hot
XNC2 outp  vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=168 l=0.38 nf=20 ad=24.36 as=26.796 pd=173.8 ps=191.18   ; same as XNC1
XS1  sinkn cmfb vss   vss sky130_fd_pr__nfet_01v8 w=84  l=1.4  nf=12 ad=12.18 as=14.21  pd=87.48 ps=102.06   ; 230 uA on the CMFB control, l 1.4 for output resistance
XS2  sinkp cmfb vss   vss sky130_fd_pr__nfet_01v8 w=84  l=1.4  nf=12 ad=12.18 as=14.21  pd=87.48 ps=102.06   ; same as XS1

* ------------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------------

* sense and refresh capacitors
XCC1 outp         cmfb         sky130_fd_pr__cap_mim_m3_1 w=6   l=6   ; about 80 fF, against about 1.3 pF of sink gate
XCC2 outn         cmfb         sky130_fd_pr__cap_mim_m3_1 w=6   l=6   ; same as XCC1
XCS1 refresh_outp refresh_ctlp sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2   ; about 40 fF, half the sense capacitor
XCS2 refresh_outn refresh_ctln sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2   ; same as XCS1

* Phase 1 charges the refresh capacitors to vcm less vbn. vbn stands in for the
* control voltage because the sinks copy XB7.
*
* The output switches are lvt on both sides and W 2. A standard-vt PMOS of W 1
* barely conducted above 1 V at ss_cold, so the refresh of the V stage favoured
* its lower output, and the output common mode sat 40 to 65 mV high and drifted
* back with a time constant of 15 to 20 ns.
XR1N refresh_outp p1   vcm vss sky130_fd_pr__nfet_01v8_lvt w=2   l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; lvt so that 0.9 V passes at ss_cold
XR1P refresh_outp p1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; lvt, l 0.35 to leak little in power-down
XR2N refresh_outn p1   vcm vss sky130_fd_pr__nfet_01v8_lvt w=2   l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; same as XR1N
XR2P refresh_outn p1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; same as XR1P
XR3  refresh_ctlp p1   vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; lvt, passes vbn at every corner
XR4  refresh_ctln p1   vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same as XR3

* phase 2 charge sharing
XQ1N refresh_outp p2   outp vss sky130_fd_pr__nfet_01v8_lvt w=2   l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; same as XR1N
XQ1P refresh_outp p2_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; same as XR1P
XQ2N refresh_outn p2   outn vss sky130_fd_pr__nfet_01v8_lvt w=2   l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; same as XR1N
XQ2P refresh_outn p2_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; same as XR1P
XQ3  refresh_ctlp p2   cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same as XR3
XQ4  refresh_ctln p2   cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same as XR3

* ------------------------------------------------------------------------------
* CMFB start
* ------------------------------------------------------------------------------

* While shr is high a small continuous-time amplifier drives the control node
* so that the output common mode equals vcm, and the sense capacitors hold the
* charge of the converged loop when shr falls. The outputs are not tied to vcm,
* because vcm is a 16 kohm ladder tap, and the common-mode current of the two
* OTAs pulled it 0.3 V off. The amplifier's gm is kept near 10 uS, so that the
* sense capacitors still set the common-mode loop at its crossover.
XH1 shr_b   shr     vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   ; inverter for the complement
XH2 shr_b   shr     vdd    vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   ; l 0.35 to leak little in power-down
XA1 cmsense outp    cmtail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   ; l 8, keeps the amplifier slower than the sense capacitors
XA2 cmsense outn    cmtail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   ; same as XA1
XA3 cmout   vcm     cmtail vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=8    nf=2 ad=0.1218 as=0.2436 pd=1.42  ps=2.84   ; XA1 + XA2 as two fingers, compares with vcm
XA4 cmsense cmsense vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=4    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; l 4, little offset from the drain voltages
XA5 cmout   cmsense vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=4    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; same as XA4
XA6 cmen    ibias   vss    vss sky130_fd_pr__nfet_01v8     w=6    l=0.5  nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58   ; XB0 / 6, about 4 uA under the long pair
XA7 cmtail  shr     cmen   vss sky130_fd_pr__nfet_01v8     w=2    l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   ; no current while shr is low
XA8 cmfb    shr     cmout  vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58   ; lvt, about 0.8 V passes at ss_cold
XA9 cmfb    shr_b   cmout  vdd sky130_fd_pr__pfet_01v8     w=0.5  l=0.35 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58   ; completes the gate at ff_hot

.ends cayef_ota
