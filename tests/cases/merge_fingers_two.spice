* pair, extracted by Magic
.subckt pair tankp tankn vss
X0 tankp tankn vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.75 ps=5.3 w=5 l=0.18
X1 tankp tankn vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.75 pd=5.3 as=1.45 ps=10.58 w=5 l=0.18
Cw0 tankn tankp 2.5e-15
Cw1 tankp vss 1.2e-14
.ends pair
