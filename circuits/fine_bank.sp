* Fine capacitor bank

.subckt fine_bank tankp tankn fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss
* source and drain on the tank, gate switched; about 0.3 fF a unit a side
xp7 tankp fine7 tankp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=128 m=128
xn7 tankn fine7 tankn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=128 m=128
xp6 tankp fine6 tankp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=64 m=64
xn6 tankn fine6 tankn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=64 m=64
xp5 tankp fine5 tankp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=32 m=32
xn5 tankn fine5 tankn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=32 m=32
xp4 tankp fine4 tankp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xn4 tankn fine4 tankn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=16 m=16
xp3 tankp fine3 tankp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=8 m=8
xn3 tankn fine3 tankn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=8 m=8
xp2 tankp fine2 tankp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=4 m=4
xn2 tankn fine2 tankn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=4 m=4
xp1 tankp fine1 tankp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=2 m=2
xn1 tankn fine1 tankn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=2 m=2
xp0 tankp fine0 tankp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0 tankn fine0 tankn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
