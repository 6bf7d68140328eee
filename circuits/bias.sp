* DCO tail bias

.subckt bias en vbp vref vdd vss
* enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* threshold reference, 25 uA: I = VGS(m1) / rref
* m1 at gm/ID 12, L=1: VGS 0.73 V, 2.9 uA/um
xm1 nb vref vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
* m2 at gm/ID 18, lvt L=0.5, keeps nb low for the mirror headroom
xm2 pg nb vref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2 kohm/sq poly, about 31 kohm; its tc of -2.5e-3/K cancels most of the fall of VGS with temperature
xrref vref vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=21

* dominant pole of the reference loop, about 1 pF of nmos gate
xcnb vss nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* lvt pmos mirror, because the 1 V threshold of pfet_01v8 leaves no room above xm2 at 1.71 V
xp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1 nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output sink, 100 uA
* Five copies of xm1, not four: xm3 sits near 0.4 V against 1.44 V on xm1 and loses 8% to channel-length modulation
xm3 vbp vref vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58 mult=5 m=5

* tail replica, four tail units at 25 uA each
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4

* start-up
* xss pours current from the mirror into rref while vref is low
* Its source sits on vref, not vss, so that it can't pull pg under vref and starve xm2
* weak pull-up, about 0.5 uA; four of L=4 in series because the kit's L=20 bin fails its model check at ss
xsp1 sp1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2 sp2 vss sp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3 sp3 vss sp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp4 st vss sp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn st vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xss pg st vref vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* disable
xoffref vref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffnb nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffst st enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffpg pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
