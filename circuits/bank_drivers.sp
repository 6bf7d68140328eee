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

* fine cells and low bits, one inv_2 each on equal loads, so that every line of a code step lands together;
* a weaker driver lets the tank swing bounce the gate line and changes a cell's weight
xdfc14 fcell_n14 vss vss vdd vdd fcell14 sky130_fd_sc_hd__inv_2
xdfc13 fcell_n13 vss vss vdd vdd fcell13 sky130_fd_sc_hd__inv_2
xdfc12 fcell_n12 vss vss vdd vdd fcell12 sky130_fd_sc_hd__inv_2
xdfc11 fcell_n11 vss vss vdd vdd fcell11 sky130_fd_sc_hd__inv_2
xdfc10 fcell_n10 vss vss vdd vdd fcell10 sky130_fd_sc_hd__inv_2
xdfc9 fcell_n9 vss vss vdd vdd fcell9 sky130_fd_sc_hd__inv_2
xdfc8 fcell_n8 vss vss vdd vdd fcell8 sky130_fd_sc_hd__inv_2
xdfc7 fcell_n7 vss vss vdd vdd fcell7 sky130_fd_sc_hd__inv_2
xdfc6 fcell_n6 vss vss vdd vdd fcell6 sky130_fd_sc_hd__inv_2
xdfc5 fcell_n5 vss vss vdd vdd fcell5 sky130_fd_sc_hd__inv_2
xdfc4 fcell_n4 vss vss vdd vdd fcell4 sky130_fd_sc_hd__inv_2
xdfc3 fcell_n3 vss vss vdd vdd fcell3 sky130_fd_sc_hd__inv_2
xdfc2 fcell_n2 vss vss vdd vdd fcell2 sky130_fd_sc_hd__inv_2
xdfc1 fcell_n1 vss vss vdd vdd fcell1 sky130_fd_sc_hd__inv_2
xdfc0 fcell_n0 vss vss vdd vdd fcell0 sky130_fd_sc_hd__inv_2
xdf3 fine_n3 vss vss vdd vdd fine3 sky130_fd_sc_hd__inv_2
xdf2 fine_n2 vss vss vdd vdd fine2 sky130_fd_sc_hd__inv_2
xdf1 fine_n1 vss vss vdd vdd fine1 sky130_fd_sc_hd__inv_2
xdf0 fine_n0 vss vss vdd vdd fine0 sky130_fd_sc_hd__inv_2
.ends
