* ------------------------------------------------------------------------------
* cayef_array.spice   Loop capacitor array, switches and b trim
* ------------------------------------------------------------------------------

.subckt cayef_array inp inn s1p s1n vop von s2p s2n eop eon refp refn
+ dhp0 dhp1 dhp2 dhp3 dhp4 dhp5 dhp6 dlp0 dlp1 dlp2 dlp3 dlp4 dlp5 dlp6
+ dhn0 dhn1 dhn2 dhn3 dhn4 dhn5 dhn6 dln0 dln1 dln2 dln3 dln4 dln5 dln6
+ rst1 rst1_b rst2 rst2_b p1 p1_b p2 p2_b sat sat_b sas sas_b sad sad_b
+ sbt sbt_b sbs sbs_b sbd sbd_b trim3 trim2 trim1 trim0 vdd vss

* Units are cap_mim_m3_1 3.72 um square (30.0 fF), top plate (c0) on the
* summing node side. Every unit is its own instance for its own mismatch draw.
* Signal switches are transmission gates of nfet_01v8_lvt (l 0.5) and
* pfet_01v8_lvt (l 0.35), both of width W below. The standard-vt pair is nearly
* off at 0.9 V from a 1.62 V supply, so the lvt pair is used. One lvt pair of
* width W is about 20 kohm / W at ss_cold (0.9 V), so the signal switches get
* W 16 for each 240 fF, which holds Ron C to 0.3 ns there.

* ==============================================================================
* V stage (OTA1)
* ==============================================================================

* Cx, 8 units per side, samples X on p1, gain +1
XCXP1 s1p bxp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCXP2 s1p bxp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCXP3 s1p bxp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCXP4 s1p bxp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCXP5 s1p bxp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCXP6 s1p bxp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCXP7 s1p bxp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCXP8 s1p bxp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCXN1 s1n bxn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCXN2 s1n bxn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCXN3 s1n bxn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCXN4 s1n bxn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCXN5 s1n bxn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCXN6 s1n bxn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCXN7 s1n bxn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCXN8 s1n bxn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* Cx input, W 16, 1.25 kohm x 240 fF = 0.3 ns at ss_cold
XMXIP1 bxp p1   inp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMXIP2 bxp p1_b inp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMXIN1 bxn p1   inn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMXIN2 bxn p1_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Cx bottom short, W 8, sees 120 fF in series
XMXS1 bxp p2   bxn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMXS2 bxp p2_b bxn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Cf1, 8 units per side, OTA1 feedback
XCF1P1 s1p vop sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF1P2 s1p vop sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF1P3 s1p vop sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF1P4 s1p vop sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF1P5 s1p vop sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF1P6 s1p vop sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF1P7 s1p vop sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF1P8 s1p vop sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF1N1 s1n von sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF1N2 s1n von sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF1N3 s1n von sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF1N4 s1n von sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF1N5 s1n von sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF1N6 s1n von sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF1N7 s1n von sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF1N8 s1n von sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* OTA1 autozero, W 12, 1.7 kohm at ss_cold inside the unity-gain loop
XMR1P1 s1p rst1   vop vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMR1P2 s1p rst1_b vop vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMR1N1 s1n rst1   von vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMR1N2 s1n rst1_b von vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* C2E, 16 units per side, samples E(n-1) crossed on p1, gain -2
XC2EP1  s1p b2ep sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EP2  s1p b2ep sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EP3  s1p b2ep sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EP4  s1p b2ep sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EP5  s1p b2ep sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EP6  s1p b2ep sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EP7  s1p b2ep sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EP8  s1p b2ep sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EP9  s1p b2ep sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EP10 s1p b2ep sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EP11 s1p b2ep sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EP12 s1p b2ep sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EP13 s1p b2ep sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EP14 s1p b2ep sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EP15 s1p b2ep sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EP16 s1p b2ep sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EN1  s1n b2en sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EN2  s1n b2en sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EN3  s1n b2en sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EN4  s1n b2en sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EN5  s1n b2en sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EN6  s1n b2en sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EN7  s1n b2en sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EN8  s1n b2en sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EN9  s1n b2en sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EN10 s1n b2en sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EN11 s1n b2en sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EN12 s1n b2en sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EN13 s1n b2en sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EN14 s1n b2en sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EN15 s1n b2en sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC2EN16 s1n b2en sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* C2E to the E lines, W 32, 0.63 kohm x 480 fF = 0.3 ns at ss_cold
XM2EP1 b2ep p1   eon vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XM2EP2 b2ep p1_b eon vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XM2EN1 b2en p1   eop vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XM2EN2 b2en p1_b eop vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* C2E bottom short, W 16, sees 240 fF in series
XM2ES1 b2ep p2   b2en vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM2ES2 b2ep p2_b b2en vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* CE bank A, 8 units per side, samples E(n-1) while Q is 1 and dumps it a cycle later
XCEAP1 tap bap sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEAP2 tap bap sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEAP3 tap bap sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEAP4 tap bap sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEAP5 tap bap sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEAP6 tap bap sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEAP7 tap bap sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEAP8 tap bap sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEAN1 tan ban sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEAN2 tan ban sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEAN3 tan ban sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEAN4 tan ban sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEAN5 tan ban sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEAN6 tan ban sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEAN7 tan ban sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEAN8 tan ban sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* bank A top, W 16, 240 fF
XMATP1 tap sat   s1p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMATP2 tap sat_b s1p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMATN1 tan sat   s1n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMATN2 tan sat_b s1n vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* bank A bottom sampling, uncrossed for gain +1, W 16
XMASP1 bap sas   eop vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMASP2 bap sas_b eop vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMASN1 ban sas   eon vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMASN2 ban sas_b eon vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* bank A bottom short, W 8
XMADS1 bap sad   ban vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMADS2 bap sad_b ban vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* CE bank B, 8 units per side, the same on the other parity
XCEBP1 tbp bbp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEBP2 tbp bbp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEBP3 tbp bbp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEBP4 tbp bbp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEBP5 tbp bbp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEBP6 tbp bbp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEBP7 tbp bbp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEBP8 tbp bbp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEBN1 tbn bbn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEBN2 tbn bbn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEBN3 tbn bbn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEBN4 tbn bbn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEBN5 tbn bbn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEBN6 tbn bbn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEBN7 tbn bbn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCEBN8 tbn bbn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* bank B top, W 16
XMBTP1 tbp sbt   s1p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMBTP2 tbp sbt_b s1p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMBTN1 tbn sbt   s1n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMBTN2 tbn sbt_b s1n vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* bank B bottom sampling, W 16
XMBSP1 bbp sbs   eop vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMBSP2 bbp sbs_b eop vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMBSN1 bbn sbs   eon vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMBSN2 bbn sbs_b eon vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* bank B bottom short, W 8
XMBDS1 bbp sbd   bbn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMBDS2 bbp sbd_b bbn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ==============================================================================
* b trim on the C2E branch
* ==============================================================================

* The trim sits behind a bridge, so a 9.2 fF trim unit (cap_mim_m3_1 2 um
* square) lands on the summing node as 0.24 fF. Node ftp (ftn) is reset to the
* summing node on rst1 and floats in p2. In p2 it sees 15 trim units, 1 fixed,
* the bridge unit and 21 shunt units, plus about 4 fF of switch and wire, so
* about 38.4 units, and each trim unit is attenuated by 1/38.4.
*
* Every bit samples E on p1, crossed (adds to C2E) when the bit is 1 and
* uncrossed (subtracts) when it is 0, so one code step is 2 x 0.24 fF, about
* 0.2 % of b, and codes 0 to 15 span -1.4 % to +1.6 %. The fixed unit is
* always crossed and puts code 1000 at +0.2 %, the expected OTA gain loss.
*
* Trim, bridge and shunt capacitors all use the one 2 um unit, so the bridge
* ratio does not move with the MIM corner. The trim unit itself grows about
* 4 % more than the 30 fF unit at cap high, which moves a net trim of two
* codes by less than 0.02 % of b.

* bridge, 1 trim unit per side
XCBP s1p ftp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCBN s1n ftn sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bridge reset on rst1, W 1, only trim charge settles through it
XMFRP1 ftp rst1   s1p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFRP2 ftp rst1_b s1p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFRN1 ftn rst1   s1n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFRN2 ftn rst1_b s1n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shunt, 21 trim units per side, sets the attenuation
XCSP1  ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP2  ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP3  ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP4  ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP5  ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP6  ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP7  ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP8  ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP9  ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP10 ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP11 ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP12 ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP13 ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP14 ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP15 ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP16 ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP17 ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP18 ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP19 ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP20 ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSP21 ftp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN1  ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN2  ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN3  ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN4  ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN5  ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN6  ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN7  ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN8  ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN9  ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN10 ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN11 ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN12 ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN13 ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN14 ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN15 ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN16 ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN17 ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN18 ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN19 ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN20 ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSN21 ftn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* fixed, 1 trim unit per side, always crossed
XCFXP ftp bfp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCFXN ftn bfn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMFXP1 bfp p1   eon vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFXP2 bfp p1_b eon vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFXN1 bfn p1   eop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFXN2 bfn p1_b eop vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFXS1 bfp p2   bfn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFXS2 bfp p2_b bfn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim code complements, long channel so that they leak little at ff_hot
XMI0N trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI0P trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI1N trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI1P trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2N trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2P trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI3N trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI3P trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Each bit has a p1 switch in series with a static selector. OTA2 charges
* every bit in p1, so the switches of a bit of 2^k units, its bottom short
* included, are W 2^k. The two pairs in series are then 40 kohm / 2^k at
* ss_cold, and every bit charges its 2^k x 9.2 fF in about 0.4 ns.

* bit 0, 1 trim unit per side
XCT0P1 ftp bt0p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT0N1 ftn bt0n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMT0P1 bt0p p1      mt0p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0P2 bt0p p1_b    mt0p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0P3 mt0p trim0   eon  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0P4 mt0p trim0_b eon  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0P5 mt0p trim0_b eop  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0P6 mt0p trim0   eop  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0N1 bt0n p1      mt0n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0N2 bt0n p1_b    mt0n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0N3 mt0n trim0   eop  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0N4 mt0n trim0_b eop  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0N5 mt0n trim0_b eon  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0N6 mt0n trim0   eon  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0S1 bt0p p2      bt0n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0S2 bt0p p2_b    bt0n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 trim units per side, switches W 2 in two fingers of 1
XCT1P1 ftp bt1p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT1P2 ftp bt1p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT1N1 ftn bt1n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT1N2 ftn bt1n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMT1P1 bt1p p1      mt1p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT1P2 bt1p p1_b    mt1p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT1P3 mt1p trim1   eon  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT1P4 mt1p trim1_b eon  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT1P5 mt1p trim1_b eop  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT1P6 mt1p trim1   eop  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT1N1 bt1n p1      mt1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT1N2 bt1n p1_b    mt1n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT1N3 mt1n trim1   eop  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT1N4 mt1n trim1_b eop  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT1N5 mt1n trim1_b eon  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT1N6 mt1n trim1   eon  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT1S1 bt1p p2      bt1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT1S2 bt1p p2_b    bt1n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* bit 2, 4 trim units per side, switches W 4 in two fingers of 2
XCT2P1 ftp bt2p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2P2 ftp bt2p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2P3 ftp bt2p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2P4 ftp bt2p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2N1 ftn bt2n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2N2 ftn bt2n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2N3 ftn bt2n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2N4 ftn bt2n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMT2P1 bt2p p1      mt2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT2P2 bt2p p1_b    mt2p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT2P3 mt2p trim2   eon  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT2P4 mt2p trim2_b eon  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT2P5 mt2p trim2_b eop  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT2P6 mt2p trim2   eop  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT2N1 bt2n p1      mt2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT2N2 bt2n p1_b    mt2n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT2N3 mt2n trim2   eop  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT2N4 mt2n trim2_b eop  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT2N5 mt2n trim2_b eon  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT2N6 mt2n trim2   eon  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT2S1 bt2p p2      bt2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT2S2 bt2p p2_b    bt2n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* bit 3, 8 trim units per side, switches W 8 in two fingers of 4
XCT3P1 ftp bt3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3P2 ftp bt3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3P3 ftp bt3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3P4 ftp bt3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3P5 ftp bt3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3P6 ftp bt3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3P7 ftp bt3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3P8 ftp bt3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3N1 ftn bt3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3N2 ftn bt3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3N3 ftn bt3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3N4 ftn bt3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3N5 ftn bt3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3N6 ftn bt3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3N7 ftn bt3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3N8 ftn bt3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMT3P1 bt3p p1      mt3p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5  nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMT3P2 bt3p p1_b    mt3p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMT3P3 mt3p trim3   eon  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5  nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMT3P4 mt3p trim3_b eon  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMT3P5 mt3p trim3_b eop  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5  nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMT3P6 mt3p trim3   eop  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMT3N1 bt3n p1      mt3n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5  nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMT3N2 bt3n p1_b    mt3n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMT3N3 mt3n trim3   eop  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5  nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMT3N4 mt3n trim3_b eop  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMT3N5 mt3n trim3_b eon  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5  nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMT3N6 mt3n trim3   eon  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMT3S1 bt3p p2      bt3n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5  nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMT3S2 bt3p p2_b    bt3n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ==============================================================================
* E stage (OTA2)
* ==============================================================================

* CV, 8 units per side, samples V crossed on p2, gain -1
XCVP1 s2p bvp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCVP2 s2p bvp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCVP3 s2p bvp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCVP4 s2p bvp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCVP5 s2p bvp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCVP6 s2p bvp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCVP7 s2p bvp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCVP8 s2p bvp sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCVN1 s2n bvn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCVN2 s2n bvn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCVN3 s2n bvn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCVN4 s2n bvn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCVN5 s2n bvn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCVN6 s2n bvn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCVN7 s2n bvn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCVN8 s2n bvn sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* CV to the V lines, W 16, 240 fF
XMVP1 bvp p2   von vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMVP2 bvp p2_b von vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMVN1 bvn p2   vop vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMVN2 bvn p2_b vop vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* CV bottom short, W 8
XMVS1 bvp p1   bvn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMVS2 bvp p1_b bvn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Cf2, 8 units per side, OTA2 feedback
XCF2P1 s2p eop sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF2P2 s2p eop sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF2P3 s2p eop sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF2P4 s2p eop sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF2P5 s2p eop sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF2P6 s2p eop sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF2P7 s2p eop sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF2P8 s2p eop sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF2N1 s2n eon sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF2N2 s2n eon sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF2N3 s2n eon sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF2N4 s2n eon sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF2N5 s2n eon sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF2N6 s2n eon sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF2N7 s2n eon sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCF2N8 s2n eon sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* OTA2 autozero, W 12
XMR2P1 s2p rst2   eop vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMR2P2 s2p rst2_b eop vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMR2N1 s2n rst2   eon vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMR2N2 s2n rst2_b eon vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* ==============================================================================
* DAC, 7 thermometer units per side
* ==============================================================================

* The DAC bottom plates move in the E-stage transfer phase, which inverts
* them, so the unit switched by dhp_k and dlp_k has its top on s2n. With
* comparator k high (dhp_k and dln_k asserted) unit k then adds +75 mV to E.
* Reference switches are standard vt, pfet W 3 at refp (5 kohm at ss_cold) and
* nfet W 1 at refn (5.4 kohm) against 30 fF. The bottom short on p2 is a W 1
* lvt pair against 15 fF in series.

* unit 0
XCD0P s2n d0p sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCD0N s2p d0n sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XMD0P1 d0p dhp0 refp vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD0P2 d0p dlp0 refn vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD0N1 d0n dhn0 refp vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD0N2 d0n dln0 refn vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD0S1 d0p p2   d0n  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD0S2 d0p p2_b d0n  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 1
XCD1P s2n d1p sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCD1N s2p d1n sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XMD1P1 d1p dhp1 refp vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD1P2 d1p dlp1 refn vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1N1 d1n dhn1 refp vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD1N2 d1n dln1 refn vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1S1 d1p p2   d1n  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1S2 d1p p2_b d1n  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 2
XCD2P s2n d2p sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCD2N s2p d2n sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XMD2P1 d2p dhp2 refp vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD2P2 d2p dlp2 refn vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2N1 d2n dhn2 refp vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD2N2 d2n dln2 refn vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2S1 d2p p2   d2n  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2S2 d2p p2_b d2n  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 3
XCD3P s2n d3p sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCD3N s2p d3n sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XMD3P1 d3p dhp3 refp vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD3P2 d3p dlp3 refn vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3N1 d3n dhn3 refp vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD3N2 d3n dln3 refn vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3S1 d3p p2   d3n  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3S2 d3p p2_b d3n  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 4
XCD4P s2n d4p sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCD4N s2p d4n sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XMD4P1 d4p dhp4 refp vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4P2 d4p dlp4 refn vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4N1 d4n dhn4 refp vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD4N2 d4n dln4 refn vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4S1 d4p p2   d4n  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4S2 d4p p2_b d4n  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 5
XCD5P s2n d5p sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCD5N s2p d5n sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XMD5P1 d5p dhp5 refp vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5P2 d5p dlp5 refn vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5N1 d5n dhn5 refp vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD5N2 d5n dln5 refn vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5S1 d5p p2   d5n  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5S2 d5p p2_b d5n  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 6
XCD6P s2n d6p sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCD6N s2p d6n sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XMD6P1 d6p dhp6 refp vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD6P2 d6p dlp6 refn vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6N1 d6n dhn6 refp vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD6N2 d6n dln6 refn vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6S1 d6p p2   d6n  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6S2 d6p p2_b d6n  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cayef_array
