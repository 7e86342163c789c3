* ------------------------------------------------------------------------------
* cayef_clockgen.spice   Non-overlapping phases, bank select and drivers
* ------------------------------------------------------------------------------

.subckt cayef_clockgen clk en shr rst1 rst1_b rst2 rst2_b p1 p1_b p2 p2_b p1d
+ sat sat_b sas sas_b sad sad_b sbt sbt_b sbs sbs_b sbd sbd_b ckcmp ckreg
+ vdd vss

* ==============================================================================
* Enable and clock input
* ==============================================================================

* run1_b asks for phase 1 while clk is high and run2_b for phase 2 while it is low.
* With en low both stay high, so the pin clock moves no node past these gates.
XMENBN   en_b   en     vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; minimum, drives the latch clears and the ckcmp gate
XMENBP   en_b   en     vdd    vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; on in power-down
XMRUN1N1 run1_b clk    run1_n vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; stacked pair, drives the start NOR2s
XMRUN1N2 run1_n en     vss    vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; same as XMRUN1N1
XMRUN1P1 run1_b clk    vdd    vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; hvt, as every pull-up that may be off in power-down
XMRUN1P2 run1_b en     vdd    vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; same as XMRUN1P1
XMRUN2N1 run2_b run1_b run2_n vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; same as XMRUN1N1
XMRUN2N2 run2_n en     vss    vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; same as XMRUN1N1
XMRUN2P1 run2_b run1_b vdd    vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; same as XMRUN1P1
XMRUN2P2 run2_b en     vdd    vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; same as XMRUN1P1

* ==============================================================================
* Non-overlap core
* ==============================================================================

* Each phase starts only once the other phase has fallen at the p driver output,
* so the gap holds whatever the load on p1 and p2.
XMSTART1N1 start1   p2     vss      vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; light load on the p2 line
XMSTART1N2 start1   run1_b vss      vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; same as XMSTART1N1
XMSTART1P1 start1_p run1_b vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; series pair, four times the nfet for a fast start edge
XMSTART1P2 start1   p2     start1_p vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; same as XMSTART1P1, p2 at the output because it switches last
XMSTART2N1 start2   p1     vss      vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; same as XMSTART1N1
XMSTART2N2 start2   run2_b vss      vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; same as XMSTART1N1
XMSTART2P1 start2_p run2_b vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; same as XMSTART1P1
XMSTART2P2 start2   p1     start2_p vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; same as XMSTART1P2

* early and late edges
* The long-channel pull-downs of GAP and LEAD slow by about 1.4 times from ff_hot
* to ss_cold against about 1.9 times for a short-channel stage, because at l 1 to 2 the
* gain in mobility at -40 C offsets part of the slow process and the low supply. Every
* short stage in the gap path therefore costs settling time at ss_cold, so those stages
* are kept few and fast and the pull-downs carry the gap. Past early_b the early and
* the late lines pass through the same number of stages, so the LEAD delay sets the lead.
XMGAP1N    gap1_b   start1   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.1  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; l 1.1, 0.52 ns gap at ff_hot and ss_high_cold
XMGAP1P    gap1_b   start1   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58    ; ends the phase without delay
XMEARLY1N  early1   gap1_b   vss vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58    ; restores the slow edge of gap1_b
XMEARLY1P  early1   gap1_b   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58    ; raises the trip point on the slow gap1_b ramp
XMEARLYB1N early1_b early1   vss vss sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58    ; drives the lead and edge stages, about 90 fF
XMEARLYB1P early1_b early1   vdd vdd sky130_fd_pr__pfet_01v8     w=6    l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58 ps=13.16   ; on in power-down, so standard vt
XMEARLYD1N edge1    early1_b vss vss sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58    ; early edge, two AOI22, a NOR2 and a clock, about 140 fF
XMEARLYD1P edge1    early1_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8    l=0.15 nf=2 ad=1.16  as=2.32  pd=8.58 ps=17.16   ; off in power-down
XMLEAD1N   late1    early1_b vss vss sky130_fd_pr__nfet_01v8     w=4    l=1.6  nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58    ; l 1.6, sets the lead of the early edge
XMLEAD1P   late1    early1_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=16   l=0.15 nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74  ; starts the late phase without delay, p1 closes soon after rst1
XMGAP2N    gap2_b   start2   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; l 1.25, longer than XMGAP1N because edge1 carries more load than edge2
XMGAP2P    gap2_b   start2   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58    ; same as XMGAP1P
XMEARLY2N  early2   gap2_b   vss vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58    ; same as XMEARLY1N
XMEARLY2P  early2   gap2_b   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58    ; same as XMEARLY1P
XMEARLYB2N early2_b early2   vss vss sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58    ; same as XMEARLYB1N
XMEARLYB2P early2_b early2   vdd vdd sky130_fd_pr__pfet_01v8     w=6    l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58 ps=13.16   ; same as XMEARLYB1P
XMEARLYD2N edge2    early2_b vss vss sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58    ; same as XMEARLYD1N
XMEARLYD2P edge2    early2_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58    ; half of XMEARLYD1P, so rst2 closes with p2 and not ahead of it
XMLEAD2N   late2    early2_b vss vss sky130_fd_pr__nfet_01v8     w=4    l=1.2  nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58    ; l 1.2, rst2 is lighter than rst1 and falls sooner
XMLEAD2P   late2    early2_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=16   l=0.15 nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74  ; same as XMLEAD1P

* ==============================================================================
* Bank select
* ==============================================================================

* banka1 selects bank A for sampling in phase 1 and banka2 for the dump in phase 2.
* banka2 takes the inverse of banka1 while phase 1 runs and banka1 takes banka2 while
* phase 2 runs, so each select is steady whenever it is used, and bank A samples and
* dumps on alternate cycles. The latch nodes are dynamic for at most a cycle while the
* clock runs. en_b clears them when disabled, so the first cycle after enable uses a
* defined bank.
XMHOLDA1N1 holda1_n banka2_b vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; clocked inverter, minimum
XMHOLDA1N2 holda1   edge2    holda1_n vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; same as XMHOLDA1N1
XMHOLDA1P1 holda1_p banka2_b vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; same as XMHOLDA1N1
XMHOLDA1P2 holda1   early2_b holda1_p vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; same as XMHOLDA1N1
XMCLRA1    holda1   en_b     vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; clears the dynamic node while disabled
XMBANKA1BN banka1_b holda1   vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; only load on the dynamic node
XMBANKA1BP banka1_b holda1   vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; off in power-down
XMBANKA1N  banka1   banka1_b vss      vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; drives two AOI22, two NAND2 and a clocked inverter
XMBANKA1P  banka1   banka1_b vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; off in power-down
XMHOLDA2N1 holda2_n banka1   vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; same as XMHOLDA1N1
XMHOLDA2N2 holda2   edge1    holda2_n vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; same as XMHOLDA1N1
XMHOLDA2P1 holda2_p banka1   vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; same as XMHOLDA1N1
XMHOLDA2P2 holda2   early1_b holda2_p vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; same as XMHOLDA1N1
XMCLRA2    holda2   en_b     vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; same as XMCLRA1
XMBANKA2BN banka2_b holda2   vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; same as XMBANKA1BN
XMBANKA2BP banka2_b holda2   vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; same as XMBANKA1BP
XMBANKA2N  banka2   banka2_b vss      vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; same as XMBANKA1N
XMBANKA2P  banka2   banka2_b vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; same as XMBANKA1P

* ==============================================================================
* Drivers
* ==============================================================================

* Each complement line is driven by the gate that forms it, and each true line by an
* inverter from its complement (from a predriver for p1 and p2), so the complement
* is one stage ahead. True lines are low in power-down and their pull-ups are hvt.
* The complement pull-ups conduct in power-down and are standard vt.

* autozero, early edges, held closed by shr
* The drawn array puts about 40 fF more wire on rst1 than on rst2, so the rst1 drivers
* are larger and LEAD2 is shorter, to hold the same lead in both phases.
XMRST1N1 rst1_b edge1  vss    vss sky130_fd_pr__nfet_01v8     w=5  l=0.15 nf=2 ad=0.725 as=1.45  pd=5.58  ps=11.16   ; rst1_b, 26 um of lvt pfet gates and 50 fF of wire
XMRST1N2 rst1_b shr    vss    vss sky130_fd_pr__nfet_01v8     w=5  l=0.15 nf=2 ad=0.725 as=1.45  pd=5.58  ps=11.16   ; same as XMRST1N1
XMRST1P1 rst1_p shr    vdd    vdd sky130_fd_pr__pfet_01v8     w=18 l=0.15 nf=6 ad=2.61  as=3.48  pd=19.74 ps=26.32   ; series pair, sized for the 0.3 ns edge at ss_cold
XMRST1P2 rst1_b edge1  rst1_p vdd sky130_fd_pr__pfet_01v8     w=18 l=0.15 nf=6 ad=2.61  as=3.48  pd=19.74 ps=26.32   ; same as XMRST1P1
XMRSTT1N rst1   rst1_b vss    vss sky130_fd_pr__nfet_01v8     w=6  l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16   ; rst1, 26 um of lvt nfet gates and 53 fF of wire
XMRSTT1P rst1   rst1_b vdd    vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74   ; off in power-down
XMRST2N1 rst2_b edge2  vss    vss sky130_fd_pr__nfet_01v8     w=3  l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58    ; rst2_b, 24 um of lvt pfet gates and 17 fF of wire
XMRST2N2 rst2_b shr    vss    vss sky130_fd_pr__nfet_01v8     w=3  l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58    ; same as XMRST2N1
XMRST2P1 rst2_p shr    vdd    vdd sky130_fd_pr__pfet_01v8     w=12 l=0.15 nf=4 ad=1.74  as=2.61  pd=13.16 ps=19.74   ; same as XMRST1P1
XMRST2P2 rst2_b edge2  rst2_p vdd sky130_fd_pr__pfet_01v8     w=12 l=0.15 nf=4 ad=1.74  as=2.61  pd=13.16 ps=19.74   ; same as XMRST1P1
XMRSTT2N rst2   rst2_b vss    vss sky130_fd_pr__nfet_01v8     w=3  l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58    ; rst2, 24 um of lvt nfet gates and 20 fF of wire
XMRSTT2P rst2   rst2_b vdd    vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=4 ad=1.45  as=2.175 pd=11.16 ps=16.74   ; off in power-down

* p1 and p2, late edges
XMP1CN p1_b     late1    vss vss sky130_fd_pr__nfet_01v8     w=7   l=0.15 nf=2  ad=1.015 as=2.03  pd=7.58  ps=15.16    ; p1_b, 118 um of pfet gates and 100 fF of wire
XMP1CP p1_b     late1    vdd vdd sky130_fd_pr__pfet_01v8     w=22  l=0.15 nf=6  ad=3.19  as=4.253 pd=23.74 ps=31.653   ; sized for the 0.3 ns edge at ss_cold
XMP1SN drive1_b late1    vss vss sky130_fd_pr__nfet_01v8     w=3   l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58     ; predriver, fanout 4
XMP1SP drive1_b late1    vdd vdd sky130_fd_pr__pfet_01v8     w=9   l=0.15 nf=4  ad=1.305 as=1.957 pd=10.16 ps=15.24    ; on in power-down
XMP1TN p1       drive1_b vss vss sky130_fd_pr__nfet_01v8     w=9   l=0.15 nf=4  ad=1.305 as=1.957 pd=10.16 ps=15.24    ; p1, 120 um of nfet gates and 104 fF of wire
XMP1TP p1       drive1_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=36  l=0.15 nf=10 ad=5.22  as=6.264 pd=38.9  ps=46.68    ; hvt, sized for the 0.3 ns edge at ss_cold
XMP2CN p2_b     late2    vss vss sky130_fd_pr__nfet_01v8     w=5   l=0.15 nf=2  ad=0.725 as=1.45  pd=5.58  ps=11.16    ; p2_b, 72 um of pfet gates and 101 fF of wire
XMP2CP p2_b     late2    vdd vdd sky130_fd_pr__pfet_01v8     w=18  l=0.15 nf=6  ad=2.61  as=3.48  pd=19.74 ps=26.32    ; same as XMP1CP
XMP2SN drive2_b late2    vss vss sky130_fd_pr__nfet_01v8     w=4   l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58     ; fanout 4, sized up to bring p2 in with rst2
XMP2SP drive2_b late2    vdd vdd sky130_fd_pr__pfet_01v8     w=7   l=0.15 nf=2  ad=1.015 as=2.03  pd=7.58  ps=15.16    ; same as XMP1SP
XMP2TN p2       drive2_b vss vss sky130_fd_pr__nfet_01v8     w=7   l=0.15 nf=2  ad=1.015 as=2.03  pd=7.58  ps=15.16    ; p2, 74 um of nfet gates and 107 fF of wire
XMP2TP p2       drive2_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=28  l=0.15 nf=8  ad=4.06  as=5.075 pd=30.32 ps=37.9     ; same as XMP1TP

* bank A: top on the early edge of phase 1 and the late edge of phase 2, sampling
* and bottom short on the late edges
XMTOPAN1  sat_b   edge1  topa_na vss sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16    ; sat_b, 32 um of pfet gates and 36 fF of wire, series pair
XMTOPAN2  topa_na banka1 vss     vss sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16    ; same as XMTOPAN1
XMTOPAN3  sat_b   late2  topa_nb vss sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16    ; same as XMTOPAN1
XMTOPAN4  topa_nb banka2 vss     vss sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16    ; same as XMTOPAN1
XMTOPAP1  topa_p  edge1  vdd     vdd sky130_fd_pr__pfet_01v8     w=20  l=0.15 nf=6 ad=2.9   as=3.867 pd=21.74 ps=28.987   ; series pair, on in power-down
XMTOPAP2  topa_p  banka1 vdd     vdd sky130_fd_pr__pfet_01v8     w=20  l=0.15 nf=6 ad=2.9   as=3.867 pd=21.74 ps=28.987   ; same as XMTOPAP1
XMTOPAP3  sat_b   late2  topa_p  vdd sky130_fd_pr__pfet_01v8     w=20  l=0.15 nf=6 ad=2.9   as=3.867 pd=21.74 ps=28.987   ; same as XMTOPAP1
XMTOPAP4  sat_b   banka2 topa_p  vdd sky130_fd_pr__pfet_01v8     w=20  l=0.15 nf=6 ad=2.9   as=3.867 pd=21.74 ps=28.987   ; same as XMTOPAP1
XMTOPTAN  sat     sat_b  vss     vss sky130_fd_pr__nfet_01v8     w=4   l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58     ; sat, 32 um of nfet gates and 41 fF of wire
XMTOPTAP  sat     sat_b  vdd     vdd sky130_fd_pr__pfet_01v8_hvt w=12  l=0.15 nf=4 ad=1.74  as=2.61  pd=13.16 ps=19.74    ; off in power-down
XMSAMPAN1 sas_b   late1  sampa_n vss sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16    ; sas_b, 32 um of pfet gates and 17 fF of wire, series pair
XMSAMPAN2 sampa_n banka1 vss     vss sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16    ; same as XMSAMPAN1
XMSAMPAP1 sas_b   late1  vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=0.15 nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16    ; on in power-down
XMSAMPAP2 sas_b   banka1 vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=0.15 nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16    ; same as XMSAMPAP1
XMSAMPTAN sas     sas_b  vss     vss sky130_fd_pr__nfet_01v8     w=3   l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58     ; same as XMTOPTAN
XMSAMPTAP sas     sas_b  vdd     vdd sky130_fd_pr__pfet_01v8_hvt w=10  l=0.15 nf=4 ad=1.45  as=2.175 pd=11.16 ps=16.74    ; same as XMTOPTAP
XMDUMPAN1 sad_b   late2  dumpa_n vss sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58     ; sad_b, 8 um of pfet gates and 12 fF of wire, series pair
XMDUMPAN2 dumpa_n banka2 vss     vss sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58     ; same as XMDUMPAN1
XMDUMPAP1 sad_b   late2  vdd     vdd sky130_fd_pr__pfet_01v8     w=4   l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58     ; same as XMSAMPAP1
XMDUMPAP2 sad_b   banka2 vdd     vdd sky130_fd_pr__pfet_01v8     w=4   l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58     ; same as XMSAMPAP1
XMDUMPTAN sad     sad_b  vss     vss sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58     ; sad, 8 um of nfet gates and 12 fF of wire
XMDUMPTAP sad     sad_b  vdd     vdd sky130_fd_pr__pfet_01v8_hvt w=5   l=0.15 nf=2 ad=0.725 as=1.45  pd=5.58  ps=11.16    ; off in power-down

* bank B, the same on the inverse selects
XMTOPBN1  sbt_b   edge1    topb_na vss sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16    ; same as XMTOPAN1
XMTOPBN2  topb_na banka1_b vss     vss sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16    ; same as XMTOPAN1
XMTOPBN3  sbt_b   late2    topb_nb vss sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16    ; same as XMTOPAN1
XMTOPBN4  topb_nb banka2_b vss     vss sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16    ; same as XMTOPAN1
XMTOPBP1  topb_p  edge1    vdd     vdd sky130_fd_pr__pfet_01v8     w=20  l=0.15 nf=6 ad=2.9   as=3.867 pd=21.74 ps=28.987   ; same as XMTOPAP1
XMTOPBP2  topb_p  banka1_b vdd     vdd sky130_fd_pr__pfet_01v8     w=20  l=0.15 nf=6 ad=2.9   as=3.867 pd=21.74 ps=28.987   ; same as XMTOPAP1
XMTOPBP3  sbt_b   late2    topb_p  vdd sky130_fd_pr__pfet_01v8     w=20  l=0.15 nf=6 ad=2.9   as=3.867 pd=21.74 ps=28.987   ; same as XMTOPAP1
XMTOPBP4  sbt_b   banka2_b topb_p  vdd sky130_fd_pr__pfet_01v8     w=20  l=0.15 nf=6 ad=2.9   as=3.867 pd=21.74 ps=28.987   ; same as XMTOPAP1
XMTOPTBN  sbt     sbt_b    vss     vss sky130_fd_pr__nfet_01v8     w=4   l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58     ; same as XMTOPTAN
XMTOPTBP  sbt     sbt_b    vdd     vdd sky130_fd_pr__pfet_01v8_hvt w=12  l=0.15 nf=4 ad=1.74  as=2.61  pd=13.16 ps=19.74    ; same as XMTOPTAP
XMSAMPBN1 sbs_b   late1    sampb_n vss sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16    ; same as XMSAMPAN1
XMSAMPBN2 sampb_n banka1_b vss     vss sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16    ; same as XMSAMPBN1
XMSAMPBP1 sbs_b   late1    vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=0.15 nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16    ; same as XMSAMPAP1
XMSAMPBP2 sbs_b   banka1_b vdd     vdd sky130_fd_pr__pfet_01v8     w=8   l=0.15 nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16    ; same as XMSAMPAP1
XMSAMPTBN sbs     sbs_b    vss     vss sky130_fd_pr__nfet_01v8     w=3   l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58     ; same as XMTOPTAN
XMSAMPTBP sbs     sbs_b    vdd     vdd sky130_fd_pr__pfet_01v8_hvt w=10  l=0.15 nf=4 ad=1.45  as=2.175 pd=11.16 ps=16.74    ; same as XMTOPTAP
XMDUMPBN1 sbd_b   late2    dumpb_n vss sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58     ; same as XMDUMPAN1
XMDUMPBN2 dumpb_n banka2_b vss     vss sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58     ; same as XMDUMPBN1
XMDUMPBP1 sbd_b   late2    vdd     vdd sky130_fd_pr__pfet_01v8     w=4   l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58     ; same as XMSAMPAP1
XMDUMPBP2 sbd_b   banka2_b vdd     vdd sky130_fd_pr__pfet_01v8     w=4   l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58     ; same as XMSAMPAP1
XMDUMPTBN sbd     sbd_b    vss     vss sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58     ; same as XMDUMPTAN
XMDUMPTBP sbd     sbd_b    vdd     vdd sky130_fd_pr__pfet_01v8_hvt w=5   l=0.15 nf=2 ad=0.725 as=1.45  pd=5.58  ps=11.16    ; same as XMDUMPTAP

* DAC enable, just after p1 rises and falling with it
XMDACSN  dac_b  late1 vss    vss sky130_fd_pr__nfet_01v8     w=1.2  l=0.7  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98   ; p1d 0.13 ns after p1 at ss_cold, gate area as before so late1 keeps its load
XMDACSP  dac_b  late1 vdd    vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; resets dac_b as soon as late1 falls
XMDACC   vss    dac_b vss    vss sky130_fd_pr__nfet_01v8     w=2    l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; gate capacitor, about 9 fF, sets the delay with XMDACSN
XMDACXN  dac_x  dac_b vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; squares up the slow edge of dac_b
XMDACXP  dac_x  dac_b vdd    vdd sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; off in power-down
XMDACGN1 p1d_b  late1 dacg_n vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; late1 ends p1d directly, so it falls with p1
XMDACGN2 dacg_n dac_x vss    vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; same as XMDACGN1
XMDACGP1 p1d_b  late1 vdd    vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; on in power-down
XMDACGP2 p1d_b  dac_x vdd    vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; same as XMDACGP1
XMDACN   p1d    p1d_b vss    vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; one gating NAND2 in cayef_quantizer and 10 fF of wire
XMDACP   p1d    p1d_b vdd    vdd sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58   ; off in power-down

* Comparators fire once the V sample on CV is frozen, so their clock is taken from the
* rst2 line itself. They rest while disabled or in S/H reset. The output register
* samples as phase 1 ends.
XMCKREGN  ckreg   edge1 vss     vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; one gating NAND2 in cayef_quantizer
XMCKREGP  ckreg   edge1 vdd     vdd sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; on in power-down
XMCKCMPN1 ckcmp   rst2  vss     vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; one gating NAND2 in cayef_quantizer and 20 fF of wire
XMCKCMPN2 ckcmp   en_b  vss     vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; same as XMCKCMPN1
XMCKCMPP1 ckcmp_p en_b  vdd     vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   ; series pair, off in power-down
XMCKCMPP2 ckcmp   rst2  ckcmp_p vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   ; same as XMCKCMPP1

.ends cayef_clockgen
