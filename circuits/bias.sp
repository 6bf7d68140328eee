* DCO tail bias

.subckt bias en vbp vref vdd vss
* enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* threshold reference, 25 uA: I = VGS(m1) / rref
* m1 at gm/ID 12, L=1: VGS 0.73 V, 2.9 uA/um
xm1 nb vref vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=1
* m2 at gm/ID 18, lvt L=0.5, keeps nb low for the mirror headroom
xm2 pg nb vref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
* 2 kohm/sq poly, about 31 kohm; its tc of -2.5e-3/K cancels most of the fall of VGS with temperature
xrref vref vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=21

* dominant pole of the reference loop, about 1 pF of nmos gate
xcnb vss nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10

* lvt pmos mirror, because the 1 V threshold of pfet_01v8 leaves no room above xm2 at 1.71 V
xp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
xp1 nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1

* output sink, 100 uA
* Five copies of xm1, not four: xm3 sits near 0.4 V against 1.44 V on xm1 and loses 8% to channel-length modulation
xm3 vbp vref vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=1 m=5

* tail replica, four tail units at 25 uA each
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=4

* start-up
* xss pours current from the mirror into rref while vref is low
* Its source sits on vref, not vss, so that it can't pull pg under vref and starve xm2
* weak pull-up, about 0.5 uA; four of L=4 in series because the kit's L=20 bin fails its model check at ss
xsp1 sp1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
xsp2 sp2 vss sp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
xsp3 sp3 vss sp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
xsp4 st vss sp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
xsn st vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
xss pg st vref vss sky130_fd_pr__nfet_01v8 w=1 l=1

* disable
xoffref vref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xoffnb nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xoffst st enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xoffpg pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xoffbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
