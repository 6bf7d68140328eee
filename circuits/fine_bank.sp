* Fine capacitor bank

.subckt fine_bank tankp tankn fcell14 fcell13 fcell12 fcell11 fcell10 fcell9 fcell8 fcell7 fcell6 fcell5 fcell4 fcell3 fcell2 fcell1 fcell0
+ fine3 fine2 fine1 fine0 vdd vss
* unary cells for the top four bits, 16 units each; one code step never swaps more than one cell against the low bits
* lvt units: an on unit stays in strong inversion at the tank's peak, which cuts the carry's mismatch about five times
xcp14 tankp fcell14 tankp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcn14 tankn fcell14 tankn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcp13 tankp fcell13 tankp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcn13 tankn fcell13 tankn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcp12 tankp fcell12 tankp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcn12 tankn fcell12 tankn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcp11 tankp fcell11 tankp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcn11 tankn fcell11 tankn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcp10 tankp fcell10 tankp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcn10 tankn fcell10 tankn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcp9 tankp fcell9 tankp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcn9 tankn fcell9 tankn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcp8 tankp fcell8 tankp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcn8 tankn fcell8 tankn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcp7 tankp fcell7 tankp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcn7 tankn fcell7 tankn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcp6 tankp fcell6 tankp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcn6 tankn fcell6 tankn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcp5 tankp fcell5 tankp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcn5 tankn fcell5 tankn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcp4 tankp fcell4 tankp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcn4 tankn fcell4 tankn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcp3 tankp fcell3 tankp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcn3 tankn fcell3 tankn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcp2 tankp fcell2 tankp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcn2 tankn fcell2 tankn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcp1 tankp fcell1 tankp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcn1 tankn fcell1 tankn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcp0 tankp fcell0 tankp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xcn0 tankn fcell0 tankn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16

* binary low bits; source and drain on the tank, about 0.37 fF a unit a side
xp3 tankp fine3 tankp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=8 m=8
xn3 tankn fine3 tankn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=8 m=8
xp2 tankp fine2 tankp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=4 m=4
xn2 tankn fine2 tankn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=4 m=4
xp1 tankp fine1 tankp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=2 m=2
xn1 tankn fine1 tankn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=2 m=2
xp0 tankp fine0 tankp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0 tankn fine0 tankn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate padding so that every line carries a cell's load and its driver lands with the cells
xdp3 vss fine3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xdp2 vss fine2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=24 m=24
xdp1 vss fine1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=28 m=28
xdp0 vss fine0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=30 m=30
.ends
