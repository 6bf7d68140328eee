* Bank drivers

* fine line driver, the devices of sky130_fd_sc_hd__clkinv_4 with their fingers written as m,
* so that the simulator evaluates two devices a line instead of ten
.subckt line_driver a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 mult=4 m=4
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 mult=6 m=6
.ends

* coarse line driver, the devices of sky130_fd_sc_hd__inv_2 written the same way
.subckt coarse_driver a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84 mult=2 m=2
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 mult=2 m=2
.ends

.subckt bank_drivers coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+ fcell_n14 fcell_n13 fcell_n12 fcell_n11 fcell_n10 fcell_n9 fcell_n8 fcell_n7 fcell_n6 fcell_n5 fcell_n4 fcell_n3 fcell_n2 fcell_n1 fcell_n0
+ fine_n3 fine_n2 fine_n1 fine_n0
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fcell14 fcell13 fcell12 fcell11 fcell10 fcell9 fcell8 fcell7 fcell6 fcell5 fcell4 fcell3 fcell2 fcell1 fcell0
+ fine3 fine2 fine1 fine0 vdd vss
* coarse bits, one inv_2 each; a coarse step is taken only by the band search
xdc4 coarse_n4 coarse4 vdd vss coarse_driver
xdc3 coarse_n3 coarse3 vdd vss coarse_driver
xdc2 coarse_n2 coarse2 vdd vss coarse_driver
xdc1 coarse_n1 coarse1 vdd vss coarse_driver
xdc0 coarse_n0 coarse0 vdd vss coarse_driver

* fine lines, alike so that every line of a code step lands together; an on unit couples the tank's
* common mode at twice the frequency onto its line, and with an inv_2 a cell line bounced enough to
* make a carry read 1.3 unit steps at ff; clkinv_4's wide pull-up holds the on line near inv_8 with
* 10 MOSFETs against 16, and lands in about 50 ps, where MOS decoupling left a slow tail on rising lines
xdfc14 fcell_n14 fcell14 vdd vss line_driver
xdfc13 fcell_n13 fcell13 vdd vss line_driver
xdfc12 fcell_n12 fcell12 vdd vss line_driver
xdfc11 fcell_n11 fcell11 vdd vss line_driver
xdfc10 fcell_n10 fcell10 vdd vss line_driver
xdfc9 fcell_n9 fcell9 vdd vss line_driver
xdfc8 fcell_n8 fcell8 vdd vss line_driver
xdfc7 fcell_n7 fcell7 vdd vss line_driver
xdfc6 fcell_n6 fcell6 vdd vss line_driver
xdfc5 fcell_n5 fcell5 vdd vss line_driver
xdfc4 fcell_n4 fcell4 vdd vss line_driver
xdfc3 fcell_n3 fcell3 vdd vss line_driver
xdfc2 fcell_n2 fcell2 vdd vss line_driver
xdfc1 fcell_n1 fcell1 vdd vss line_driver
xdfc0 fcell_n0 fcell0 vdd vss line_driver
xdf3 fine_n3 fine3 vdd vss line_driver
xdf2 fine_n2 fine2 vdd vss line_driver
xdf1 fine_n1 fine1 vdd vss line_driver
xdf0 fine_n0 fine0 vdd vss line_driver
.ends
