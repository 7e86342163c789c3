* ------------------------------------------------------------------------------
* cayef_bias.spice   Constant-gm bias with start-up and enable
* ------------------------------------------------------------------------------

.subckt cayef_bias en ib1 ib2 vdd vss

* ------------------------------------------------------------------------------
* Beta multiplier, 10 uA per branch
* ------------------------------------------------------------------------------

XN1  nbias nbias vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 10 uA, gm/Id about 12
XN2  pgate nbias rbot  vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7   ; 4x XN1, sets 10 uA with XR1
XR1  rbot  vss   vss   sky130_fd_pr__res_high_po_0p35 l=6.1   ; about 6 kohm, the gm reference

XP1  pgate pgate vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.4   ; l 1, leaks little with its gate at vdd
XP2  nbias pgate vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.4   ; same as XP1

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

XP3  ib1   pgate vdd   vdd sky130_fd_pr__pfet_01v8 w=69 l=1 nf=12 ad=10.005 as=11.673 pd=72.48 ps=84.56   ; 6.9x XP1, 69 uA, so that OTA1 settles in time at ss_cold
XP4  ib2   pgate vdd   vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06   ; 6x XP1, 60 uA into the OTA2 diode

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

* Every branch is opened while en is low, and both outputs are pulled to vss so
* that the OTA diodes empty at once.

XE1  en_b  en    vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; on in power-down, l 0.35 for the active case
XE2  en_b  en    vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; drives three gates

XE3  pgate en    vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; shuts the PMOS mirror, l 0.35 because it holds about 1.2 V while enabled
XE4  nbias en_b  vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; holds nbias at vss
XE5  ib1   en_b  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; empties the OTA1 diode node
XE6  ib2   en_b  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; empties the OTA2 diode node

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

XS1  kick  en_b  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; weak, well under 1 uA once the core runs
XS2  kick  nbias vss   vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; pulls kick low against XS1 once nbias is up
XS3  pgate kick  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; draws pgate down while kick is high
XS4  kick  en_b  vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; holds kick low in power-down

.ends cayef_bias
