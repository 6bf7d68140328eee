* apart, extracted by Magic
.subckt apart a b g vss vdd
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.25
X4 a g vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 a g vss vdd sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X7 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.28 ps=2.56 w=1 l=0.15
X8 a b sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
X9 a b sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
X10 a g vss sky130_fd_pr__res_xhigh_po_0p35 l=20
Cw0 a b 1e-15
Cw1 a b 1e-15
.ends apart
