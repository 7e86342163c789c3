* ------------------------------------------------------------------------------
* cayef_comparator.spice   StrongARM comparator with dual input pairs
* ------------------------------------------------------------------------------
.subckt cayef_comparator clk vp vn rp rn q q_b vdd vss

* tail switch
XM0  tail clk vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 2x one side, keeps the tail near vss at ss

* input pairs, side a (vp, rn) against side b (vn, rp)
XM1  da   vp  tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 0.4 um2 gate, about 5 fF per input
XM2  da   rn  tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; same as XM1
XM3  db   vn  tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; same as XM1
XM4  db   rp  tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; same as XM1

* cross-coupled latch
XM5  oa   ob  da   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; small, regeneration set by load on oa and ob
XM6  ob   oa  db   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; same as XM5
XM7  oa   ob  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; equal to XM5, both ends idle at vdd in power-down
XM8  ob   oa  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; same as XM7

* precharge
XM9  oa   clk vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; minimum, resets oa in well under a half cycle
XM10 ob   clk vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same as XM9
XM11 da   clk vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; clears the last decision from da
XM12 db   clk vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same as XM11

* output buffers
* Buffer oa and ob before the latch. Loaded directly, the NAND inputs present a capacitance
* that depends on the last decision, and the comparator then favours that decision.
XM13 a1   oa  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; minimum, about 1 fF on oa
XM14 a1   oa  vdd  vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; hvt, holds vdd in power-down, 1.5 um for the decision edge
XM15 b1   ob  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same as XM13
XM16 b1   ob  vdd  vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; same as XM14
XM17 a2   a1  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 2 um for the falling edge that sets the latch
XM18 a2   a1  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; on in power-down
XM19 b2   b1  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; same as XM17
XM20 b2   b1  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; same as XM18

* NAND set-reset latch
* Every latch PMOS is hvt, because one output is always low and would leak in power-down.
XM21 q    a2  vdd  vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; sets q for the DAC drivers, 2 um for about 15 fF of gates
XM22 q    q_b vdd  vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; holds q, 1 um
XM23 q    a2  sq   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; stacked pair, 1 um each
XM24 sq   q_b vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; same as XM23
XM25 q_b  b2  vdd  vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; mirror of XM21
XM26 q_b  q   vdd  vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; mirror of XM22
XM27 q_b  b2  sqb  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; mirror of XM23
XM28 sqb  q   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; mirror of XM24

.ends cayef_comparator
