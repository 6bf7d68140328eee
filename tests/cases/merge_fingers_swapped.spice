* swapped, extracted by Magic
.subckt swapped ct vbpf vdd
X0 ct vbpf vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=1
X1 vdd vbpf ct vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.3 ps=2.0 w=5 l=1
X2 ct vbpf vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=0.01058k w=5 l=1
.ends swapped
