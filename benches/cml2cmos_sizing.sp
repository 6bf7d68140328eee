* Inverter delay and gate capacitance sweep
* header from python3 -m bbpll.corners CORNER > hdr.sp in the run folder
.include hdr.sp
.subckt inv a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 100p 20p 20p 300p 600p)
x0 in a vdd 0 inv wn=1 wp=2
x1 a b vdd 0 inv wn=1 wp=2
x2 b c vdd 0 inv wn=4 wp=8
x3 c d vdd 0 inv wn=16 wp=32
* gate cap of a wn=1 wp=2 inverter at its trip point (with output load fo4)
vg g 0 dc 0.85 ac 1
x5 g h vdd 0 inv wn=1 wp=2
x6 h h2 vdd 0 inv wn=4 wp=8
* transistor gate alone (nfet w=1, output tied to vss), bias at 0.9
vg2 g2 0 dc 0.9 ac 1
xn2 0 g2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.control
set num_threads=1
op
print v(h)
ac lin 1 3.2e9 3.2e9
let cin=-imag(i(vg))/(2*3.14159*3.2e9)
let cn=-imag(i(vg2))/(2*3.14159*3.2e9)
print cin cn
tran 0.5p 1.4n
meas tran tphl trig v(a) val=0.9 rise=2 targ v(b) val=0.9 fall=2
meas tran tplh trig v(a) val=0.9 fall=2 targ v(b) val=0.9 rise=2
.endc
.end
