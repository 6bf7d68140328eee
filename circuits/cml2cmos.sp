* CML to CMOS buffer

.subckt cml2cmos inp inn out vdd vss
* coupling capacitors, 34 fF each, about 5x the input inverter's gate
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* self-biased input inverters, about 170 kohm feedback
xrp gp ap vss sky130_fd_pr__res_xhigh_po w=0.35 l=30
xrn gn an vss sky130_fd_pr__res_xhigh_po w=0.35 l=30
* 2/4 um: gain 3 at 3.2 GHz into the next stage, 7 fF gate
xn1p ap gp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1p ap gp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1n an gn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1n an gn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, same ratio so the trip points track
xn2p bp ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2p bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2n bn an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2n bn an vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled keepers, 0.42/0.84 um, about 40% of the second stage
xnkp bn bp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpkp bn bp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnkn bp bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpkn bp bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* third stage, fanout 3 from the second
xn3p cp bp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xp3p cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* dummy on the inn side to balance the second stage loads
xn3n cn bn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xp3n cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output stage, 4/9 um drives about 60 fF at fanout 4 (FO4 51 ps at tt), 2.25 ratio centres the duty
xn4 out cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4 out cp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* wire estimates
cwap ap vss 1f
cwan an vss 1f
cwbp bp vss 1f
cwbn bn vss 1f
cwcp cp vss 1f
cwout out vss 3f
.ends
