* ------------------------------------------------------------------------------
* cayef_ota.spice   Folded-cascode OTA with switched-capacitor CMFB
* ------------------------------------------------------------------------------

.subckt cayef_ota inp inn outp outn ibias vcm p1 p1_b p2 p2_b vdd vss

* ------------------------------------------------------------------------------
* Bias from ibias
* ------------------------------------------------------------------------------

XB0  ibias ibias vss  vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2   ; 20 uA diode, about 0.69 V at tt
* unit mirrors
XB1  vbp   ibias vss  vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2   ; 20 uA into the PMOS reference
XB5  vbpc  ibias vss  vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2   ; 20 uA into the cascode gate diode

* wide-swing PMOS reference
XB2  pmid  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=23 l=0.5 nf=2 ad=3.33 as=6.67 pd=23.6 ps=47.2   ; 1/13 of XP1 at the same drain voltage
XB3  vbp   vbpc pmid vdd sky130_fd_pr__pfet_01v8 w=18.3 l=0.5 nf=2 ad=2.65 as=5.31 pd=18.9 ps=37.8   ; 20/70 of XPC1, same current density
* PMOS cascode gate
XB4  vbpc  vbpc vdd  vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98   ; Vsg about 1.42 V puts foldn 0.27 V below vdd at tt

* Release of vbp. Without ibias, live falls and vbp is pulled to vdd, because
* the large PMOS gates would otherwise float down and keep the sources on.
XB8  vbq   ibias vss  vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; about 1.7 uA sense of ibias
XB9  vbq   vbq  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; small diode, settles in a few ns
XB10 live  vbq  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; pulls live up while ibias flows
XB11 live  vbq  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; weak, about 0.3 uA, loses to XB10
XB12 vbp   live vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; off while live is high, l 0.5 to leak little

* NMOS cascode gate
XB6  vbnc  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=23 l=0.5 nf=2 ad=3.33 as=6.67 pd=23.6 ps=47.2   ; 20 uA copy of the PMOS reference
XB7  vbnc  vbnc vss  vss sky130_fd_pr__nfet_01v8 w=1 l=1.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; long diode, holds the sinks near 0.3 V

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------

XT   tail  ibias vss  vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=247 ps=268   ; 20x XB0, 400 uA, 0.25 V tail at 0.9 V input and tt
XI1  foldn inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.7 nf=12 ad=8.7 as=10.1 pd=63.5 ps=74.1   ; gm/Id about 14, 2.6 mS at 190 uA, l 0.7 for output resistance
XI2  foldp inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.7 nf=12 ad=8.7 as=10.1 pd=63.5 ps=74.1   ; same as XI1

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------

* current sources
XP1  foldn vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=20 ad=43.5 as=47.8 pd=306 ps=336   ; 260 uA, vdsat 0.12 V for the swing at ss_cold
XP2  foldp vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=20 ad=43.5 as=47.8 pd=306 ps=336   ; same as XP1

* PMOS cascodes
XPC1 outn  vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=4 ad=9.28 as=13.9 pd=65.2 ps=97.7   ; 70 uA, l 0.5 keeps foldn light for the second pole
XPC2 outp  vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=4 ad=9.28 as=13.9 pd=65.2 ps=97.7   ; same as XPC1

* NMOS cascodes
XNC1 outn  vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7   ; 70 uA, l 1 for gm ro near 100
XNC2 outp  vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7   ; same as XNC1

* sinks on the CMFB control
XS1  sinkn cmfb vss  vss sky130_fd_pr__nfet_01v8 w=42 l=1 nf=6 ad=6.09 as=8.12 pd=43.7 ps=58.3   ; 3.5x XB0, 70 uA, l 1 for output resistance
XS2  sinkp cmfb vss  vss sky130_fd_pr__nfet_01v8 w=42 l=1 nf=6 ad=6.09 as=8.12 pd=43.7 ps=58.3   ; same as XS1

* ------------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------------

* sense capacitors
XCC1 outp  cmfb sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; about 35 fF
XCC2 outn  cmfb sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; same as XCC1

* refresh capacitors
XCS1 refresh_outp refresh_ctlp sky130_fd_pr__cap_mim_m3_1 w=3 l=3   ; about 20 fF, 0.6 of the sense capacitor
XCS2 refresh_outn refresh_ctln sky130_fd_pr__cap_mim_m3_1 w=3 l=3   ; same as XCS1

* Phase 1 charges the refresh capacitors to vcm less the ibias diode voltage.
* The diode stands in for the control voltage because the sinks copy it.
XR1N refresh_outp p1   vcm    vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; lvt so that 0.9 V passes at ss_cold
XR1P refresh_outp p1_b vcm    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; l 0.35 to leak little in power-down
XR2N refresh_outn p1   vcm    vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; same as XR1N
XR2P refresh_outn p1_b vcm    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; same as XR1P
XR3  refresh_ctlp p1   ibias  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; passes about 0.7 V, standard vt is enough
XR4  refresh_ctln p1   ibias  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same as XR3

* phase 2 charge sharing
XS1N refresh_outp p2   outp   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; same as XR1N
XS1P refresh_outp p2_b outp   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; same as XR1P
XS2N refresh_outn p2   outn   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; same as XR1N
XS2P refresh_outn p2_b outn   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; same as XR1P
XS3  refresh_ctlp p2   cmfb   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same as XR3
XS4  refresh_ctln p2   cmfb   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same as XR3

.ends cayef_ota
