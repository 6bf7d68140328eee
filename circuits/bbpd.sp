* Bang-bang phase detector

.subckt bbpd ref div dec vdd vss

* The comparator weighs the buffered div edge against the buffered ref edge,
* not against a fixed threshold, so its clock timing and the edge slope cancel
* to first order. Both input paths are exact copies, loads included.

* input stage, ref and div alike
* Only the n device sets the timing of the rising pin edge, so it gets the area.
* n 8/0.3: sigma 0.22 ps on the pin edge (tt); p 2/0.15 only restores rb
XR1N rb ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR1P rb ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1N db div vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD1P db div vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator input drivers
* p 12/0.3: sigma 0.26 ps on the rb edge (tt); n 0.42 turns off and adds none
XR2N ri rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2P ri rb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XD2N di db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P di db vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58

* comparator clock driver and its copy on the div side
* 1/6 um: tail and four precharge gates, about 12 fF, rises with ri and di
XC1N clk rb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1P clk rb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC2N cd db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2P cd db vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* dummy clock load, same gate area as tail and precharge
XDT vss cd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP vdd cd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4

* strongarm latch
* tail 3 um: a fast evaluation catches ri and di on the steep part of their edges,
* which halved the referred mismatch of the pair and the latch
XTAIL tail clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Hold the tail node low between decisions. Left floating, it charges through the
* pair whenever div is high while ref is low, and the next decision then depends on it.
XTD tail rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTDD vss db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pair 4/0.5: sigma 0.16 ps (tt); latch n 4/0.3: sigma 0.27 ps (tt), the largest
* share at 1/0.15; latch p and precharge add under 0.1 ps
XIND x1 di tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINR x2 ri tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1 op on x1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 on op x2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge, minimum width: 5 ns to restore
XPR1 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR2 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR3 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sr latch behind inverters, sync high when div lags
* The inverters keep the latch's state off op and on. A nand latch driven directly
* loads them unequally by its state, which gave the decision hysteresis.
XBP op vss vss vdd vdd opb sky130_fd_sc_hd__inv_1
XBN on vss vss vdd vdd onb sky130_fd_sc_hd__inv_1
XSR1 opb lead vss vss vdd vdd sync sky130_fd_sc_hd__nor2_1
XSR2 onb sync vss vss vdd vdd lead sky130_fd_sc_hd__nor2_1
XQL lead vss vss vdd vdd leadl sky130_fd_sc_hd__inv_1

* retiming on the falling edge of ref
* The div pin carries a copy of the clock inverter so that both pins see the same load.
XCKI ref vss vss vdd vdd refb sky130_fd_sc_hd__inv_1
XCKD div vss vss vdd vdd divb sky130_fd_sc_hd__inv_1
XFF refb sync vss vss vdd vdd dec sky130_fd_sc_hd__dfxtp_1

.ends
