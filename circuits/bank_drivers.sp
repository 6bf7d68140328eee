* Bank drivers

.subckt bank_drivers coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+ fcell_n14 fcell_n13 fcell_n12 fcell_n11 fcell_n10 fcell_n9 fcell_n8 fcell_n7 fcell_n6 fcell_n5 fcell_n4 fcell_n3 fcell_n2 fcell_n1 fcell_n0
+ fine_n3 fine_n2 fine_n1 fine_n0
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fcell14 fcell13 fcell12 fcell11 fcell10 fcell9 fcell8 fcell7 fcell6 fcell5 fcell4 fcell3 fcell2 fcell1 fcell0
+ fine3 fine2 fine1 fine0 vdd vss
* coarse bits, one inv_2 each; a coarse step is taken only by the band search
xdc4 coarse_n4 vss vss vdd vdd coarse4 sky130_fd_sc_hd__inv_2
xdc3 coarse_n3 vss vss vdd vdd coarse3 sky130_fd_sc_hd__inv_2
xdc2 coarse_n2 vss vss vdd vdd coarse2 sky130_fd_sc_hd__inv_2
xdc1 coarse_n1 vss vss vdd vdd coarse1 sky130_fd_sc_hd__inv_2
xdc0 coarse_n0 vss vss vdd vdd coarse0 sky130_fd_sc_hd__inv_2

* fine lines, alike so that every line of a code step lands together; an on unit couples the tank's
* common mode at twice the frequency onto its line, and with an inv_2 a cell line bounced enough to
* make a carry read 1.3 unit steps at ff; clkinv_4's wide pull-up holds the on line near inv_8 with
* 10 MOSFETs against 16, and lands in about 50 ps, where MOS decoupling left a slow tail on rising lines
xdfc14 fcell_n14 vss vss vdd vdd fcell14 sky130_fd_sc_hd__clkinv_4
xdfc13 fcell_n13 vss vss vdd vdd fcell13 sky130_fd_sc_hd__clkinv_4
xdfc12 fcell_n12 vss vss vdd vdd fcell12 sky130_fd_sc_hd__clkinv_4
xdfc11 fcell_n11 vss vss vdd vdd fcell11 sky130_fd_sc_hd__clkinv_4
xdfc10 fcell_n10 vss vss vdd vdd fcell10 sky130_fd_sc_hd__clkinv_4
xdfc9 fcell_n9 vss vss vdd vdd fcell9 sky130_fd_sc_hd__clkinv_4
xdfc8 fcell_n8 vss vss vdd vdd fcell8 sky130_fd_sc_hd__clkinv_4
xdfc7 fcell_n7 vss vss vdd vdd fcell7 sky130_fd_sc_hd__clkinv_4
xdfc6 fcell_n6 vss vss vdd vdd fcell6 sky130_fd_sc_hd__clkinv_4
xdfc5 fcell_n5 vss vss vdd vdd fcell5 sky130_fd_sc_hd__clkinv_4
xdfc4 fcell_n4 vss vss vdd vdd fcell4 sky130_fd_sc_hd__clkinv_4
xdfc3 fcell_n3 vss vss vdd vdd fcell3 sky130_fd_sc_hd__clkinv_4
xdfc2 fcell_n2 vss vss vdd vdd fcell2 sky130_fd_sc_hd__clkinv_4
xdfc1 fcell_n1 vss vss vdd vdd fcell1 sky130_fd_sc_hd__clkinv_4
xdfc0 fcell_n0 vss vss vdd vdd fcell0 sky130_fd_sc_hd__clkinv_4
xdf3 fine_n3 vss vss vdd vdd fine3 sky130_fd_sc_hd__clkinv_4
xdf2 fine_n2 vss vss vdd vdd fine2 sky130_fd_sc_hd__clkinv_4
xdf1 fine_n1 vss vss vdd vdd fine1 sky130_fd_sc_hd__clkinv_4
xdf0 fine_n0 vss vss vdd vdd fine0 sky130_fd_sc_hd__clkinv_4
.ends
