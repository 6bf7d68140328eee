* LC oscillator core

.subckt dco_core tankp tankn ct vbp coarse4 coarse3 coarse2 coarse1 coarse0
+ fcell14 fcell13 fcell12 fcell11 fcell10 fcell9 fcell8 fcell7 fcell6 fcell5 fcell4 fcell3 fcell2 fcell1 fcell0
+ fine3 fine2 fine1 fine0 vdd vss
* cross-coupled pair
xpairp tankp tankn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=16 m=16
xpairn tankn tankp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=16 m=16

* tail, 160 units of 25 uA mirrored from bias; one unit saturates only below about 30 uA with 1.1 V across it
xtail ct vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=160 m=160

* tail gate filter, 1 Mohm and 16 pF to the supply, corner about 10 kHz; the bias block's flicker,
* mirrored 40 times, would otherwise set the phase noise at 1 MHz through the amplitude-limited tank
* The capacitor's gate is on vbpf: with its drain there instead it held only 0.2 pF.
xrfilt vbp vbpf vss sky130_fd_pr__res_xhigh_po w=0.35 l=134
xcfilt vdd vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=90 m=90

* fixed thin-oxide capacitance, 8.2 fF a finger at tt, 148 fingers a side, trimmed on the extracted core at ff
* Each finger's gate is strapped at both ends, which leaves about 64 ohm of gate (Q about 90 alone) and
* puts the estimated Q near 50 with the channel's; the kit's quasi-static models simulate neither.
xfixp vss tankp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=148 m=148
xfixn vss tankn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=148 m=148

* banks
xcoarse tankp tankn coarse4 coarse3 coarse2 coarse1 coarse0 vdd vss coarse_bank
xfine tankp tankn fcell14 fcell13 fcell12 fcell11 fcell10 fcell9 fcell8 fcell7 fcell6 fcell5 fcell4 fcell3 fcell2 fcell1 fcell0
+ fine3 fine2 fine1 fine0 vdd vss fine_bank

.ends
