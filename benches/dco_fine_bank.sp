DCO fine bank elements under a driven swing

* Corner header and cells come from dco_fine_bank_setup.inc in the run folder,
* which benches/dco_fine.py writes beside a copy of this deck.
.include dco_fine_bank_setup.inc

* tank swing a side and its common mode at twice the frequency, taken from the oscillator's own run
.param vcm=0.64 amp=0.61 freq=3.2e9 cm2=0.05 phase=0
* source resistance a side, about the coil's even-mode reactance at twice the frequency
.param rsource=10
* one state for every line: states 0 and 20 all off, state j line j alone on; state 0 settles the start
.param cycles=4 t_state={cycles/freq} t_edge=100p t_stop={21.25*t_state} t_step=5p
.csparam t_stop={t_stop} t_step={t_step}

vdd vdd 0 {vdd}

* fixture swing, sides in antiphase over a shared common mode
vcm2 cm 0 sin({vcm} {cm2} {2*freq} 0 0 {phase})
vtankp swingp cm sin(0 {amp} {freq})
vtankn swingn cm sin(0 {-amp} {freq})
rsourcep swingp tankp {rsource}
rsourcen swingn tankn {rsource}

xfine tankp tankn fcell14 fcell13 fcell12 fcell11 fcell10 fcell9 fcell8 fcell7 fcell6 fcell5 fcell4 fcell3 fcell2 fcell1 fcell0
+ fine3 fine2 fine1 fine0 vdd 0 fine_bank
xdrivers vdd vdd vdd vdd vdd
+ fcell_n14 fcell_n13 fcell_n12 fcell_n11 fcell_n10 fcell_n9 fcell_n8 fcell_n7 fcell_n6 fcell_n5 fcell_n4 fcell_n3 fcell_n2 fcell_n1 fcell_n0
+ fine_n3 fine_n2 fine_n1 fine_n0
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fcell14 fcell13 fcell12 fcell11 fcell10 fcell9 fcell8 fcell7 fcell6 fcell5 fcell4 fcell3 fcell2 fcell1 fcell0
+ fine3 fine2 fine1 fine0 vdd 0 bank_drivers

* lines one at a time, active low
vfcell_n14 fcell_n14 0 pwl(0 {vdd} {1*t_state-t_edge/2} {vdd} {1*t_state+t_edge/2} 0
+ {2*t_state-t_edge/2} 0 {2*t_state+t_edge/2} {vdd})
vfcell_n13 fcell_n13 0 pwl(0 {vdd} {2*t_state-t_edge/2} {vdd} {2*t_state+t_edge/2} 0
+ {3*t_state-t_edge/2} 0 {3*t_state+t_edge/2} {vdd})
vfcell_n12 fcell_n12 0 pwl(0 {vdd} {3*t_state-t_edge/2} {vdd} {3*t_state+t_edge/2} 0
+ {4*t_state-t_edge/2} 0 {4*t_state+t_edge/2} {vdd})
vfcell_n11 fcell_n11 0 pwl(0 {vdd} {4*t_state-t_edge/2} {vdd} {4*t_state+t_edge/2} 0
+ {5*t_state-t_edge/2} 0 {5*t_state+t_edge/2} {vdd})
vfcell_n10 fcell_n10 0 pwl(0 {vdd} {5*t_state-t_edge/2} {vdd} {5*t_state+t_edge/2} 0
+ {6*t_state-t_edge/2} 0 {6*t_state+t_edge/2} {vdd})
vfcell_n9 fcell_n9 0 pwl(0 {vdd} {6*t_state-t_edge/2} {vdd} {6*t_state+t_edge/2} 0
+ {7*t_state-t_edge/2} 0 {7*t_state+t_edge/2} {vdd})
vfcell_n8 fcell_n8 0 pwl(0 {vdd} {7*t_state-t_edge/2} {vdd} {7*t_state+t_edge/2} 0
+ {8*t_state-t_edge/2} 0 {8*t_state+t_edge/2} {vdd})
vfcell_n7 fcell_n7 0 pwl(0 {vdd} {8*t_state-t_edge/2} {vdd} {8*t_state+t_edge/2} 0
+ {9*t_state-t_edge/2} 0 {9*t_state+t_edge/2} {vdd})
vfcell_n6 fcell_n6 0 pwl(0 {vdd} {9*t_state-t_edge/2} {vdd} {9*t_state+t_edge/2} 0
+ {10*t_state-t_edge/2} 0 {10*t_state+t_edge/2} {vdd})
vfcell_n5 fcell_n5 0 pwl(0 {vdd} {10*t_state-t_edge/2} {vdd} {10*t_state+t_edge/2} 0
+ {11*t_state-t_edge/2} 0 {11*t_state+t_edge/2} {vdd})
vfcell_n4 fcell_n4 0 pwl(0 {vdd} {11*t_state-t_edge/2} {vdd} {11*t_state+t_edge/2} 0
+ {12*t_state-t_edge/2} 0 {12*t_state+t_edge/2} {vdd})
vfcell_n3 fcell_n3 0 pwl(0 {vdd} {12*t_state-t_edge/2} {vdd} {12*t_state+t_edge/2} 0
+ {13*t_state-t_edge/2} 0 {13*t_state+t_edge/2} {vdd})
vfcell_n2 fcell_n2 0 pwl(0 {vdd} {13*t_state-t_edge/2} {vdd} {13*t_state+t_edge/2} 0
+ {14*t_state-t_edge/2} 0 {14*t_state+t_edge/2} {vdd})
vfcell_n1 fcell_n1 0 pwl(0 {vdd} {14*t_state-t_edge/2} {vdd} {14*t_state+t_edge/2} 0
+ {15*t_state-t_edge/2} 0 {15*t_state+t_edge/2} {vdd})
vfcell_n0 fcell_n0 0 pwl(0 {vdd} {15*t_state-t_edge/2} {vdd} {15*t_state+t_edge/2} 0
+ {16*t_state-t_edge/2} 0 {16*t_state+t_edge/2} {vdd})
vfine_n3 fine_n3 0 pwl(0 {vdd} {16*t_state-t_edge/2} {vdd} {16*t_state+t_edge/2} 0
+ {17*t_state-t_edge/2} 0 {17*t_state+t_edge/2} {vdd})
vfine_n2 fine_n2 0 pwl(0 {vdd} {17*t_state-t_edge/2} {vdd} {17*t_state+t_edge/2} 0
+ {18*t_state-t_edge/2} 0 {18*t_state+t_edge/2} {vdd})
vfine_n1 fine_n1 0 pwl(0 {vdd} {18*t_state-t_edge/2} {vdd} {18*t_state+t_edge/2} 0
+ {19*t_state-t_edge/2} 0 {19*t_state+t_edge/2} {vdd})
vfine_n0 fine_n0 0 pwl(0 {vdd} {19*t_state-t_edge/2} {vdd} {19*t_state+t_edge/2} 0
+ {20*t_state-t_edge/2} 0 {20*t_state+t_edge/2} {vdd})

.control
set num_threads=1
option method=trap
save i(vtankp) i(vtankn) v(tankp) v(tankn)
tran $&t_step $&t_stop 0 $&t_step
set wr_vecnames
set wr_singlescale
wrdata bank.txt i(vtankp) i(vtankn) v(tankp) v(tankn)
.endc
.end
