DCO fine bank steps and carry kicks

* Corner header, cells and the DCO core come from dco_fine_setup.inc in the run
* folder, which benches/dco_fine.py writes beside a copy of this deck.
.include dco_fine_setup.inc

* fine codes of 27 slots; slot 0 holds to t_switch, each later slot for t_hold
* Keep t_switch, t_hold and t_edge/2 whole multiples of t_step, so that every edge falls on the
* step grid and trap's steps stay uniform between edges.
.param coarse=16
.param fine0=127 fine1=128 fine2=128 fine3=128 fine4=128 fine5=128 fine6=128 fine7=128 fine8=128
.param fine9=128 fine10=128 fine11=128 fine12=128 fine13=128 fine14=128 fine15=128 fine16=128 fine17=128
.param fine18=128 fine19=128 fine20=128 fine21=128 fine22=128 fine23=128 fine24=128 fine25=128 fine26=128
.param t_switch=6n t_hold=6n t_edge=100p t_stop=12n t_step=2p
.csparam t_stop={t_stop} t_step={t_step}

* logic edges, one per slot change
.param e1={t_switch} e2={t_switch+1*t_hold} e3={t_switch+2*t_hold} e4={t_switch+3*t_hold} e5={t_switch+4*t_hold} e6={t_switch+5*t_hold}
.param e7={t_switch+6*t_hold} e8={t_switch+7*t_hold} e9={t_switch+8*t_hold} e10={t_switch+9*t_hold} e11={t_switch+10*t_hold} e12={t_switch+11*t_hold}
.param e13={t_switch+12*t_hold} e14={t_switch+13*t_hold} e15={t_switch+14*t_hold} e16={t_switch+15*t_hold} e17={t_switch+16*t_hold} e18={t_switch+17*t_hold}
.param e19={t_switch+18*t_hold} e20={t_switch+19*t_hold} e21={t_switch+20*t_hold} e22={t_switch+21*t_hold} e23={t_switch+22*t_hold} e24={t_switch+23*t_hold}
.param e25={t_switch+24*t_hold} e26={t_switch+25*t_hold}
.param e1a={e1-t_edge/2} e1b={e1+t_edge/2} e2a={e2-t_edge/2} e2b={e2+t_edge/2} e3a={e3-t_edge/2} e3b={e3+t_edge/2}
.param e4a={e4-t_edge/2} e4b={e4+t_edge/2} e5a={e5-t_edge/2} e5b={e5+t_edge/2} e6a={e6-t_edge/2} e6b={e6+t_edge/2}
.param e7a={e7-t_edge/2} e7b={e7+t_edge/2} e8a={e8-t_edge/2} e8b={e8+t_edge/2} e9a={e9-t_edge/2} e9b={e9+t_edge/2}
.param e10a={e10-t_edge/2} e10b={e10+t_edge/2} e11a={e11-t_edge/2} e11b={e11+t_edge/2} e12a={e12-t_edge/2} e12b={e12+t_edge/2}
.param e13a={e13-t_edge/2} e13b={e13+t_edge/2} e14a={e14-t_edge/2} e14b={e14+t_edge/2} e15a={e15-t_edge/2} e15b={e15+t_edge/2}
.param e16a={e16-t_edge/2} e16b={e16+t_edge/2} e17a={e17-t_edge/2} e17b={e17+t_edge/2} e18a={e18-t_edge/2} e18b={e18+t_edge/2}
.param e19a={e19-t_edge/2} e19b={e19+t_edge/2} e20a={e20-t_edge/2} e20b={e20+t_edge/2} e21a={e21-t_edge/2} e21b={e21+t_edge/2}
.param e22a={e22-t_edge/2} e22b={e22+t_edge/2} e23a={e23-t_edge/2} e23b={e23+t_edge/2} e24a={e24-t_edge/2} e24b={e24+t_edge/2}
.param e25a={e25-t_edge/2} e25b={e25+t_edge/2} e26a={e26-t_edge/2} e26b={e26+t_edge/2}

* active-low levels of a cell and of a binary bit of weight w
.func celln(c, k) {floor(c/16) > k ? 0 : vdd}
.func bitn(c, w) {floor(c/w) - 2*floor(c/(2*w)) > 0.5 ? 0 : vdd}

vdd vdd 0 {vdd}

* oscillator
xbias vdd vbp vref vdd 0 bias
xcore tankp tankn ct vbp coarse4 coarse3 coarse2 coarse1 coarse0
+ fcell14 fcell13 fcell12 fcell11 fcell10 fcell9 fcell8 fcell7 fcell6 fcell5 fcell4 fcell3 fcell2 fcell1 fcell0
+ fine3 fine2 fine1 fine0 vdd 0 dco_core
xcoil tankp tankn ct 0 coil

* ADC clock buffer into a clkbuf_8 and 50 fF
xbufadc tankp tankn adc vdd 0 cml2cmos
xadc adc 0 0 vdd vdd adc_drv sky130_fd_sc_hd__clkbuf_8
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* divider buffer into div32's first stage, which is its whole clock input
xbufdiv tankp tankn dclk vdd 0 cml2cmos
xdiv0 dclk 0 vdd 0 div2 vdd 0 div32_stage s=4

* bank drivers
xdrivers coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+ fcell_n14 fcell_n13 fcell_n12 fcell_n11 fcell_n10 fcell_n9 fcell_n8 fcell_n7 fcell_n6 fcell_n5 fcell_n4 fcell_n3 fcell_n2 fcell_n1 fcell_n0
+ fine_n3 fine_n2 fine_n1 fine_n0
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fcell14 fcell13 fcell12 fcell11 fcell10 fcell9 fcell8 fcell7 fcell6 fcell5 fcell4 fcell3 fcell2 fcell1 fcell0
+ fine3 fine2 fine1 fine0 vdd 0 bank_drivers

* coarse code, static
vcoarse4 coarse_n4 0 {bitn(coarse,16)}
vcoarse3 coarse_n3 0 {bitn(coarse,8)}
vcoarse2 coarse_n2 0 {bitn(coarse,4)}
vcoarse1 coarse_n1 0 {bitn(coarse,2)}
vcoarse0 coarse_n0 0 {bitn(coarse,1)}

* register stage output, about 1 kohm like a small flop's Q
rreg_cell14 fcell_src14 fcell_n14 1k
rreg_cell13 fcell_src13 fcell_n13 1k
rreg_cell12 fcell_src12 fcell_n12 1k
rreg_cell11 fcell_src11 fcell_n11 1k
rreg_cell10 fcell_src10 fcell_n10 1k
rreg_cell9 fcell_src9 fcell_n9 1k
rreg_cell8 fcell_src8 fcell_n8 1k
rreg_cell7 fcell_src7 fcell_n7 1k
rreg_cell6 fcell_src6 fcell_n6 1k
rreg_cell5 fcell_src5 fcell_n5 1k
rreg_cell4 fcell_src4 fcell_n4 1k
rreg_cell3 fcell_src3 fcell_n3 1k
rreg_cell2 fcell_src2 fcell_n2 1k
rreg_cell1 fcell_src1 fcell_n1 1k
rreg_cell0 fcell_src0 fcell_n0 1k
rreg_fine3 fine_src3 fine_n3 1k
rreg_fine2 fine_src2 fine_n2 1k
rreg_fine1 fine_src1 fine_n1 1k
rreg_fine0 fine_src0 fine_n0 1k

* fine code sequence
vfcell14 fcell_src14 0 pwl(0 {celln(fine0,14)} {e1a} {celln(fine0,14)} {e1b} {celln(fine1,14)}
+ {e2a} {celln(fine1,14)} {e2b} {celln(fine2,14)} {e3a} {celln(fine2,14)} {e3b} {celln(fine3,14)}
+ {e4a} {celln(fine3,14)} {e4b} {celln(fine4,14)} {e5a} {celln(fine4,14)} {e5b} {celln(fine5,14)}
+ {e6a} {celln(fine5,14)} {e6b} {celln(fine6,14)} {e7a} {celln(fine6,14)} {e7b} {celln(fine7,14)}
+ {e8a} {celln(fine7,14)} {e8b} {celln(fine8,14)} {e9a} {celln(fine8,14)} {e9b} {celln(fine9,14)}
+ {e10a} {celln(fine9,14)} {e10b} {celln(fine10,14)} {e11a} {celln(fine10,14)} {e11b} {celln(fine11,14)}
+ {e12a} {celln(fine11,14)} {e12b} {celln(fine12,14)} {e13a} {celln(fine12,14)} {e13b} {celln(fine13,14)}
+ {e14a} {celln(fine13,14)} {e14b} {celln(fine14,14)} {e15a} {celln(fine14,14)} {e15b} {celln(fine15,14)}
+ {e16a} {celln(fine15,14)} {e16b} {celln(fine16,14)} {e17a} {celln(fine16,14)} {e17b} {celln(fine17,14)}
+ {e18a} {celln(fine17,14)} {e18b} {celln(fine18,14)} {e19a} {celln(fine18,14)} {e19b} {celln(fine19,14)}
+ {e20a} {celln(fine19,14)} {e20b} {celln(fine20,14)} {e21a} {celln(fine20,14)} {e21b} {celln(fine21,14)}
+ {e22a} {celln(fine21,14)} {e22b} {celln(fine22,14)} {e23a} {celln(fine22,14)} {e23b} {celln(fine23,14)}
+ {e24a} {celln(fine23,14)} {e24b} {celln(fine24,14)} {e25a} {celln(fine24,14)} {e25b} {celln(fine25,14)}
+ {e26a} {celln(fine25,14)} {e26b} {celln(fine26,14)})
vfcell13 fcell_src13 0 pwl(0 {celln(fine0,13)} {e1a} {celln(fine0,13)} {e1b} {celln(fine1,13)}
+ {e2a} {celln(fine1,13)} {e2b} {celln(fine2,13)} {e3a} {celln(fine2,13)} {e3b} {celln(fine3,13)}
+ {e4a} {celln(fine3,13)} {e4b} {celln(fine4,13)} {e5a} {celln(fine4,13)} {e5b} {celln(fine5,13)}
+ {e6a} {celln(fine5,13)} {e6b} {celln(fine6,13)} {e7a} {celln(fine6,13)} {e7b} {celln(fine7,13)}
+ {e8a} {celln(fine7,13)} {e8b} {celln(fine8,13)} {e9a} {celln(fine8,13)} {e9b} {celln(fine9,13)}
+ {e10a} {celln(fine9,13)} {e10b} {celln(fine10,13)} {e11a} {celln(fine10,13)} {e11b} {celln(fine11,13)}
+ {e12a} {celln(fine11,13)} {e12b} {celln(fine12,13)} {e13a} {celln(fine12,13)} {e13b} {celln(fine13,13)}
+ {e14a} {celln(fine13,13)} {e14b} {celln(fine14,13)} {e15a} {celln(fine14,13)} {e15b} {celln(fine15,13)}
+ {e16a} {celln(fine15,13)} {e16b} {celln(fine16,13)} {e17a} {celln(fine16,13)} {e17b} {celln(fine17,13)}
+ {e18a} {celln(fine17,13)} {e18b} {celln(fine18,13)} {e19a} {celln(fine18,13)} {e19b} {celln(fine19,13)}
+ {e20a} {celln(fine19,13)} {e20b} {celln(fine20,13)} {e21a} {celln(fine20,13)} {e21b} {celln(fine21,13)}
+ {e22a} {celln(fine21,13)} {e22b} {celln(fine22,13)} {e23a} {celln(fine22,13)} {e23b} {celln(fine23,13)}
+ {e24a} {celln(fine23,13)} {e24b} {celln(fine24,13)} {e25a} {celln(fine24,13)} {e25b} {celln(fine25,13)}
+ {e26a} {celln(fine25,13)} {e26b} {celln(fine26,13)})
vfcell12 fcell_src12 0 pwl(0 {celln(fine0,12)} {e1a} {celln(fine0,12)} {e1b} {celln(fine1,12)}
+ {e2a} {celln(fine1,12)} {e2b} {celln(fine2,12)} {e3a} {celln(fine2,12)} {e3b} {celln(fine3,12)}
+ {e4a} {celln(fine3,12)} {e4b} {celln(fine4,12)} {e5a} {celln(fine4,12)} {e5b} {celln(fine5,12)}
+ {e6a} {celln(fine5,12)} {e6b} {celln(fine6,12)} {e7a} {celln(fine6,12)} {e7b} {celln(fine7,12)}
+ {e8a} {celln(fine7,12)} {e8b} {celln(fine8,12)} {e9a} {celln(fine8,12)} {e9b} {celln(fine9,12)}
+ {e10a} {celln(fine9,12)} {e10b} {celln(fine10,12)} {e11a} {celln(fine10,12)} {e11b} {celln(fine11,12)}
+ {e12a} {celln(fine11,12)} {e12b} {celln(fine12,12)} {e13a} {celln(fine12,12)} {e13b} {celln(fine13,12)}
+ {e14a} {celln(fine13,12)} {e14b} {celln(fine14,12)} {e15a} {celln(fine14,12)} {e15b} {celln(fine15,12)}
+ {e16a} {celln(fine15,12)} {e16b} {celln(fine16,12)} {e17a} {celln(fine16,12)} {e17b} {celln(fine17,12)}
+ {e18a} {celln(fine17,12)} {e18b} {celln(fine18,12)} {e19a} {celln(fine18,12)} {e19b} {celln(fine19,12)}
+ {e20a} {celln(fine19,12)} {e20b} {celln(fine20,12)} {e21a} {celln(fine20,12)} {e21b} {celln(fine21,12)}
+ {e22a} {celln(fine21,12)} {e22b} {celln(fine22,12)} {e23a} {celln(fine22,12)} {e23b} {celln(fine23,12)}
+ {e24a} {celln(fine23,12)} {e24b} {celln(fine24,12)} {e25a} {celln(fine24,12)} {e25b} {celln(fine25,12)}
+ {e26a} {celln(fine25,12)} {e26b} {celln(fine26,12)})
vfcell11 fcell_src11 0 pwl(0 {celln(fine0,11)} {e1a} {celln(fine0,11)} {e1b} {celln(fine1,11)}
+ {e2a} {celln(fine1,11)} {e2b} {celln(fine2,11)} {e3a} {celln(fine2,11)} {e3b} {celln(fine3,11)}
+ {e4a} {celln(fine3,11)} {e4b} {celln(fine4,11)} {e5a} {celln(fine4,11)} {e5b} {celln(fine5,11)}
+ {e6a} {celln(fine5,11)} {e6b} {celln(fine6,11)} {e7a} {celln(fine6,11)} {e7b} {celln(fine7,11)}
+ {e8a} {celln(fine7,11)} {e8b} {celln(fine8,11)} {e9a} {celln(fine8,11)} {e9b} {celln(fine9,11)}
+ {e10a} {celln(fine9,11)} {e10b} {celln(fine10,11)} {e11a} {celln(fine10,11)} {e11b} {celln(fine11,11)}
+ {e12a} {celln(fine11,11)} {e12b} {celln(fine12,11)} {e13a} {celln(fine12,11)} {e13b} {celln(fine13,11)}
+ {e14a} {celln(fine13,11)} {e14b} {celln(fine14,11)} {e15a} {celln(fine14,11)} {e15b} {celln(fine15,11)}
+ {e16a} {celln(fine15,11)} {e16b} {celln(fine16,11)} {e17a} {celln(fine16,11)} {e17b} {celln(fine17,11)}
+ {e18a} {celln(fine17,11)} {e18b} {celln(fine18,11)} {e19a} {celln(fine18,11)} {e19b} {celln(fine19,11)}
+ {e20a} {celln(fine19,11)} {e20b} {celln(fine20,11)} {e21a} {celln(fine20,11)} {e21b} {celln(fine21,11)}
+ {e22a} {celln(fine21,11)} {e22b} {celln(fine22,11)} {e23a} {celln(fine22,11)} {e23b} {celln(fine23,11)}
+ {e24a} {celln(fine23,11)} {e24b} {celln(fine24,11)} {e25a} {celln(fine24,11)} {e25b} {celln(fine25,11)}
+ {e26a} {celln(fine25,11)} {e26b} {celln(fine26,11)})
vfcell10 fcell_src10 0 pwl(0 {celln(fine0,10)} {e1a} {celln(fine0,10)} {e1b} {celln(fine1,10)}
+ {e2a} {celln(fine1,10)} {e2b} {celln(fine2,10)} {e3a} {celln(fine2,10)} {e3b} {celln(fine3,10)}
+ {e4a} {celln(fine3,10)} {e4b} {celln(fine4,10)} {e5a} {celln(fine4,10)} {e5b} {celln(fine5,10)}
+ {e6a} {celln(fine5,10)} {e6b} {celln(fine6,10)} {e7a} {celln(fine6,10)} {e7b} {celln(fine7,10)}
+ {e8a} {celln(fine7,10)} {e8b} {celln(fine8,10)} {e9a} {celln(fine8,10)} {e9b} {celln(fine9,10)}
+ {e10a} {celln(fine9,10)} {e10b} {celln(fine10,10)} {e11a} {celln(fine10,10)} {e11b} {celln(fine11,10)}
+ {e12a} {celln(fine11,10)} {e12b} {celln(fine12,10)} {e13a} {celln(fine12,10)} {e13b} {celln(fine13,10)}
+ {e14a} {celln(fine13,10)} {e14b} {celln(fine14,10)} {e15a} {celln(fine14,10)} {e15b} {celln(fine15,10)}
+ {e16a} {celln(fine15,10)} {e16b} {celln(fine16,10)} {e17a} {celln(fine16,10)} {e17b} {celln(fine17,10)}
+ {e18a} {celln(fine17,10)} {e18b} {celln(fine18,10)} {e19a} {celln(fine18,10)} {e19b} {celln(fine19,10)}
+ {e20a} {celln(fine19,10)} {e20b} {celln(fine20,10)} {e21a} {celln(fine20,10)} {e21b} {celln(fine21,10)}
+ {e22a} {celln(fine21,10)} {e22b} {celln(fine22,10)} {e23a} {celln(fine22,10)} {e23b} {celln(fine23,10)}
+ {e24a} {celln(fine23,10)} {e24b} {celln(fine24,10)} {e25a} {celln(fine24,10)} {e25b} {celln(fine25,10)}
+ {e26a} {celln(fine25,10)} {e26b} {celln(fine26,10)})
vfcell9 fcell_src9 0 pwl(0 {celln(fine0,9)} {e1a} {celln(fine0,9)} {e1b} {celln(fine1,9)}
+ {e2a} {celln(fine1,9)} {e2b} {celln(fine2,9)} {e3a} {celln(fine2,9)} {e3b} {celln(fine3,9)}
+ {e4a} {celln(fine3,9)} {e4b} {celln(fine4,9)} {e5a} {celln(fine4,9)} {e5b} {celln(fine5,9)}
+ {e6a} {celln(fine5,9)} {e6b} {celln(fine6,9)} {e7a} {celln(fine6,9)} {e7b} {celln(fine7,9)}
+ {e8a} {celln(fine7,9)} {e8b} {celln(fine8,9)} {e9a} {celln(fine8,9)} {e9b} {celln(fine9,9)}
+ {e10a} {celln(fine9,9)} {e10b} {celln(fine10,9)} {e11a} {celln(fine10,9)} {e11b} {celln(fine11,9)}
+ {e12a} {celln(fine11,9)} {e12b} {celln(fine12,9)} {e13a} {celln(fine12,9)} {e13b} {celln(fine13,9)}
+ {e14a} {celln(fine13,9)} {e14b} {celln(fine14,9)} {e15a} {celln(fine14,9)} {e15b} {celln(fine15,9)}
+ {e16a} {celln(fine15,9)} {e16b} {celln(fine16,9)} {e17a} {celln(fine16,9)} {e17b} {celln(fine17,9)}
+ {e18a} {celln(fine17,9)} {e18b} {celln(fine18,9)} {e19a} {celln(fine18,9)} {e19b} {celln(fine19,9)}
+ {e20a} {celln(fine19,9)} {e20b} {celln(fine20,9)} {e21a} {celln(fine20,9)} {e21b} {celln(fine21,9)}
+ {e22a} {celln(fine21,9)} {e22b} {celln(fine22,9)} {e23a} {celln(fine22,9)} {e23b} {celln(fine23,9)}
+ {e24a} {celln(fine23,9)} {e24b} {celln(fine24,9)} {e25a} {celln(fine24,9)} {e25b} {celln(fine25,9)}
+ {e26a} {celln(fine25,9)} {e26b} {celln(fine26,9)})
vfcell8 fcell_src8 0 pwl(0 {celln(fine0,8)} {e1a} {celln(fine0,8)} {e1b} {celln(fine1,8)}
+ {e2a} {celln(fine1,8)} {e2b} {celln(fine2,8)} {e3a} {celln(fine2,8)} {e3b} {celln(fine3,8)}
+ {e4a} {celln(fine3,8)} {e4b} {celln(fine4,8)} {e5a} {celln(fine4,8)} {e5b} {celln(fine5,8)}
+ {e6a} {celln(fine5,8)} {e6b} {celln(fine6,8)} {e7a} {celln(fine6,8)} {e7b} {celln(fine7,8)}
+ {e8a} {celln(fine7,8)} {e8b} {celln(fine8,8)} {e9a} {celln(fine8,8)} {e9b} {celln(fine9,8)}
+ {e10a} {celln(fine9,8)} {e10b} {celln(fine10,8)} {e11a} {celln(fine10,8)} {e11b} {celln(fine11,8)}
+ {e12a} {celln(fine11,8)} {e12b} {celln(fine12,8)} {e13a} {celln(fine12,8)} {e13b} {celln(fine13,8)}
+ {e14a} {celln(fine13,8)} {e14b} {celln(fine14,8)} {e15a} {celln(fine14,8)} {e15b} {celln(fine15,8)}
+ {e16a} {celln(fine15,8)} {e16b} {celln(fine16,8)} {e17a} {celln(fine16,8)} {e17b} {celln(fine17,8)}
+ {e18a} {celln(fine17,8)} {e18b} {celln(fine18,8)} {e19a} {celln(fine18,8)} {e19b} {celln(fine19,8)}
+ {e20a} {celln(fine19,8)} {e20b} {celln(fine20,8)} {e21a} {celln(fine20,8)} {e21b} {celln(fine21,8)}
+ {e22a} {celln(fine21,8)} {e22b} {celln(fine22,8)} {e23a} {celln(fine22,8)} {e23b} {celln(fine23,8)}
+ {e24a} {celln(fine23,8)} {e24b} {celln(fine24,8)} {e25a} {celln(fine24,8)} {e25b} {celln(fine25,8)}
+ {e26a} {celln(fine25,8)} {e26b} {celln(fine26,8)})
vfcell7 fcell_src7 0 pwl(0 {celln(fine0,7)} {e1a} {celln(fine0,7)} {e1b} {celln(fine1,7)}
+ {e2a} {celln(fine1,7)} {e2b} {celln(fine2,7)} {e3a} {celln(fine2,7)} {e3b} {celln(fine3,7)}
+ {e4a} {celln(fine3,7)} {e4b} {celln(fine4,7)} {e5a} {celln(fine4,7)} {e5b} {celln(fine5,7)}
+ {e6a} {celln(fine5,7)} {e6b} {celln(fine6,7)} {e7a} {celln(fine6,7)} {e7b} {celln(fine7,7)}
+ {e8a} {celln(fine7,7)} {e8b} {celln(fine8,7)} {e9a} {celln(fine8,7)} {e9b} {celln(fine9,7)}
+ {e10a} {celln(fine9,7)} {e10b} {celln(fine10,7)} {e11a} {celln(fine10,7)} {e11b} {celln(fine11,7)}
+ {e12a} {celln(fine11,7)} {e12b} {celln(fine12,7)} {e13a} {celln(fine12,7)} {e13b} {celln(fine13,7)}
+ {e14a} {celln(fine13,7)} {e14b} {celln(fine14,7)} {e15a} {celln(fine14,7)} {e15b} {celln(fine15,7)}
+ {e16a} {celln(fine15,7)} {e16b} {celln(fine16,7)} {e17a} {celln(fine16,7)} {e17b} {celln(fine17,7)}
+ {e18a} {celln(fine17,7)} {e18b} {celln(fine18,7)} {e19a} {celln(fine18,7)} {e19b} {celln(fine19,7)}
+ {e20a} {celln(fine19,7)} {e20b} {celln(fine20,7)} {e21a} {celln(fine20,7)} {e21b} {celln(fine21,7)}
+ {e22a} {celln(fine21,7)} {e22b} {celln(fine22,7)} {e23a} {celln(fine22,7)} {e23b} {celln(fine23,7)}
+ {e24a} {celln(fine23,7)} {e24b} {celln(fine24,7)} {e25a} {celln(fine24,7)} {e25b} {celln(fine25,7)}
+ {e26a} {celln(fine25,7)} {e26b} {celln(fine26,7)})
vfcell6 fcell_src6 0 pwl(0 {celln(fine0,6)} {e1a} {celln(fine0,6)} {e1b} {celln(fine1,6)}
+ {e2a} {celln(fine1,6)} {e2b} {celln(fine2,6)} {e3a} {celln(fine2,6)} {e3b} {celln(fine3,6)}
+ {e4a} {celln(fine3,6)} {e4b} {celln(fine4,6)} {e5a} {celln(fine4,6)} {e5b} {celln(fine5,6)}
+ {e6a} {celln(fine5,6)} {e6b} {celln(fine6,6)} {e7a} {celln(fine6,6)} {e7b} {celln(fine7,6)}
+ {e8a} {celln(fine7,6)} {e8b} {celln(fine8,6)} {e9a} {celln(fine8,6)} {e9b} {celln(fine9,6)}
+ {e10a} {celln(fine9,6)} {e10b} {celln(fine10,6)} {e11a} {celln(fine10,6)} {e11b} {celln(fine11,6)}
+ {e12a} {celln(fine11,6)} {e12b} {celln(fine12,6)} {e13a} {celln(fine12,6)} {e13b} {celln(fine13,6)}
+ {e14a} {celln(fine13,6)} {e14b} {celln(fine14,6)} {e15a} {celln(fine14,6)} {e15b} {celln(fine15,6)}
+ {e16a} {celln(fine15,6)} {e16b} {celln(fine16,6)} {e17a} {celln(fine16,6)} {e17b} {celln(fine17,6)}
+ {e18a} {celln(fine17,6)} {e18b} {celln(fine18,6)} {e19a} {celln(fine18,6)} {e19b} {celln(fine19,6)}
+ {e20a} {celln(fine19,6)} {e20b} {celln(fine20,6)} {e21a} {celln(fine20,6)} {e21b} {celln(fine21,6)}
+ {e22a} {celln(fine21,6)} {e22b} {celln(fine22,6)} {e23a} {celln(fine22,6)} {e23b} {celln(fine23,6)}
+ {e24a} {celln(fine23,6)} {e24b} {celln(fine24,6)} {e25a} {celln(fine24,6)} {e25b} {celln(fine25,6)}
+ {e26a} {celln(fine25,6)} {e26b} {celln(fine26,6)})
vfcell5 fcell_src5 0 pwl(0 {celln(fine0,5)} {e1a} {celln(fine0,5)} {e1b} {celln(fine1,5)}
+ {e2a} {celln(fine1,5)} {e2b} {celln(fine2,5)} {e3a} {celln(fine2,5)} {e3b} {celln(fine3,5)}
+ {e4a} {celln(fine3,5)} {e4b} {celln(fine4,5)} {e5a} {celln(fine4,5)} {e5b} {celln(fine5,5)}
+ {e6a} {celln(fine5,5)} {e6b} {celln(fine6,5)} {e7a} {celln(fine6,5)} {e7b} {celln(fine7,5)}
+ {e8a} {celln(fine7,5)} {e8b} {celln(fine8,5)} {e9a} {celln(fine8,5)} {e9b} {celln(fine9,5)}
+ {e10a} {celln(fine9,5)} {e10b} {celln(fine10,5)} {e11a} {celln(fine10,5)} {e11b} {celln(fine11,5)}
+ {e12a} {celln(fine11,5)} {e12b} {celln(fine12,5)} {e13a} {celln(fine12,5)} {e13b} {celln(fine13,5)}
+ {e14a} {celln(fine13,5)} {e14b} {celln(fine14,5)} {e15a} {celln(fine14,5)} {e15b} {celln(fine15,5)}
+ {e16a} {celln(fine15,5)} {e16b} {celln(fine16,5)} {e17a} {celln(fine16,5)} {e17b} {celln(fine17,5)}
+ {e18a} {celln(fine17,5)} {e18b} {celln(fine18,5)} {e19a} {celln(fine18,5)} {e19b} {celln(fine19,5)}
+ {e20a} {celln(fine19,5)} {e20b} {celln(fine20,5)} {e21a} {celln(fine20,5)} {e21b} {celln(fine21,5)}
+ {e22a} {celln(fine21,5)} {e22b} {celln(fine22,5)} {e23a} {celln(fine22,5)} {e23b} {celln(fine23,5)}
+ {e24a} {celln(fine23,5)} {e24b} {celln(fine24,5)} {e25a} {celln(fine24,5)} {e25b} {celln(fine25,5)}
+ {e26a} {celln(fine25,5)} {e26b} {celln(fine26,5)})
vfcell4 fcell_src4 0 pwl(0 {celln(fine0,4)} {e1a} {celln(fine0,4)} {e1b} {celln(fine1,4)}
+ {e2a} {celln(fine1,4)} {e2b} {celln(fine2,4)} {e3a} {celln(fine2,4)} {e3b} {celln(fine3,4)}
+ {e4a} {celln(fine3,4)} {e4b} {celln(fine4,4)} {e5a} {celln(fine4,4)} {e5b} {celln(fine5,4)}
+ {e6a} {celln(fine5,4)} {e6b} {celln(fine6,4)} {e7a} {celln(fine6,4)} {e7b} {celln(fine7,4)}
+ {e8a} {celln(fine7,4)} {e8b} {celln(fine8,4)} {e9a} {celln(fine8,4)} {e9b} {celln(fine9,4)}
+ {e10a} {celln(fine9,4)} {e10b} {celln(fine10,4)} {e11a} {celln(fine10,4)} {e11b} {celln(fine11,4)}
+ {e12a} {celln(fine11,4)} {e12b} {celln(fine12,4)} {e13a} {celln(fine12,4)} {e13b} {celln(fine13,4)}
+ {e14a} {celln(fine13,4)} {e14b} {celln(fine14,4)} {e15a} {celln(fine14,4)} {e15b} {celln(fine15,4)}
+ {e16a} {celln(fine15,4)} {e16b} {celln(fine16,4)} {e17a} {celln(fine16,4)} {e17b} {celln(fine17,4)}
+ {e18a} {celln(fine17,4)} {e18b} {celln(fine18,4)} {e19a} {celln(fine18,4)} {e19b} {celln(fine19,4)}
+ {e20a} {celln(fine19,4)} {e20b} {celln(fine20,4)} {e21a} {celln(fine20,4)} {e21b} {celln(fine21,4)}
+ {e22a} {celln(fine21,4)} {e22b} {celln(fine22,4)} {e23a} {celln(fine22,4)} {e23b} {celln(fine23,4)}
+ {e24a} {celln(fine23,4)} {e24b} {celln(fine24,4)} {e25a} {celln(fine24,4)} {e25b} {celln(fine25,4)}
+ {e26a} {celln(fine25,4)} {e26b} {celln(fine26,4)})
vfcell3 fcell_src3 0 pwl(0 {celln(fine0,3)} {e1a} {celln(fine0,3)} {e1b} {celln(fine1,3)}
+ {e2a} {celln(fine1,3)} {e2b} {celln(fine2,3)} {e3a} {celln(fine2,3)} {e3b} {celln(fine3,3)}
+ {e4a} {celln(fine3,3)} {e4b} {celln(fine4,3)} {e5a} {celln(fine4,3)} {e5b} {celln(fine5,3)}
+ {e6a} {celln(fine5,3)} {e6b} {celln(fine6,3)} {e7a} {celln(fine6,3)} {e7b} {celln(fine7,3)}
+ {e8a} {celln(fine7,3)} {e8b} {celln(fine8,3)} {e9a} {celln(fine8,3)} {e9b} {celln(fine9,3)}
+ {e10a} {celln(fine9,3)} {e10b} {celln(fine10,3)} {e11a} {celln(fine10,3)} {e11b} {celln(fine11,3)}
+ {e12a} {celln(fine11,3)} {e12b} {celln(fine12,3)} {e13a} {celln(fine12,3)} {e13b} {celln(fine13,3)}
+ {e14a} {celln(fine13,3)} {e14b} {celln(fine14,3)} {e15a} {celln(fine14,3)} {e15b} {celln(fine15,3)}
+ {e16a} {celln(fine15,3)} {e16b} {celln(fine16,3)} {e17a} {celln(fine16,3)} {e17b} {celln(fine17,3)}
+ {e18a} {celln(fine17,3)} {e18b} {celln(fine18,3)} {e19a} {celln(fine18,3)} {e19b} {celln(fine19,3)}
+ {e20a} {celln(fine19,3)} {e20b} {celln(fine20,3)} {e21a} {celln(fine20,3)} {e21b} {celln(fine21,3)}
+ {e22a} {celln(fine21,3)} {e22b} {celln(fine22,3)} {e23a} {celln(fine22,3)} {e23b} {celln(fine23,3)}
+ {e24a} {celln(fine23,3)} {e24b} {celln(fine24,3)} {e25a} {celln(fine24,3)} {e25b} {celln(fine25,3)}
+ {e26a} {celln(fine25,3)} {e26b} {celln(fine26,3)})
vfcell2 fcell_src2 0 pwl(0 {celln(fine0,2)} {e1a} {celln(fine0,2)} {e1b} {celln(fine1,2)}
+ {e2a} {celln(fine1,2)} {e2b} {celln(fine2,2)} {e3a} {celln(fine2,2)} {e3b} {celln(fine3,2)}
+ {e4a} {celln(fine3,2)} {e4b} {celln(fine4,2)} {e5a} {celln(fine4,2)} {e5b} {celln(fine5,2)}
+ {e6a} {celln(fine5,2)} {e6b} {celln(fine6,2)} {e7a} {celln(fine6,2)} {e7b} {celln(fine7,2)}
+ {e8a} {celln(fine7,2)} {e8b} {celln(fine8,2)} {e9a} {celln(fine8,2)} {e9b} {celln(fine9,2)}
+ {e10a} {celln(fine9,2)} {e10b} {celln(fine10,2)} {e11a} {celln(fine10,2)} {e11b} {celln(fine11,2)}
+ {e12a} {celln(fine11,2)} {e12b} {celln(fine12,2)} {e13a} {celln(fine12,2)} {e13b} {celln(fine13,2)}
+ {e14a} {celln(fine13,2)} {e14b} {celln(fine14,2)} {e15a} {celln(fine14,2)} {e15b} {celln(fine15,2)}
+ {e16a} {celln(fine15,2)} {e16b} {celln(fine16,2)} {e17a} {celln(fine16,2)} {e17b} {celln(fine17,2)}
+ {e18a} {celln(fine17,2)} {e18b} {celln(fine18,2)} {e19a} {celln(fine18,2)} {e19b} {celln(fine19,2)}
+ {e20a} {celln(fine19,2)} {e20b} {celln(fine20,2)} {e21a} {celln(fine20,2)} {e21b} {celln(fine21,2)}
+ {e22a} {celln(fine21,2)} {e22b} {celln(fine22,2)} {e23a} {celln(fine22,2)} {e23b} {celln(fine23,2)}
+ {e24a} {celln(fine23,2)} {e24b} {celln(fine24,2)} {e25a} {celln(fine24,2)} {e25b} {celln(fine25,2)}
+ {e26a} {celln(fine25,2)} {e26b} {celln(fine26,2)})
vfcell1 fcell_src1 0 pwl(0 {celln(fine0,1)} {e1a} {celln(fine0,1)} {e1b} {celln(fine1,1)}
+ {e2a} {celln(fine1,1)} {e2b} {celln(fine2,1)} {e3a} {celln(fine2,1)} {e3b} {celln(fine3,1)}
+ {e4a} {celln(fine3,1)} {e4b} {celln(fine4,1)} {e5a} {celln(fine4,1)} {e5b} {celln(fine5,1)}
+ {e6a} {celln(fine5,1)} {e6b} {celln(fine6,1)} {e7a} {celln(fine6,1)} {e7b} {celln(fine7,1)}
+ {e8a} {celln(fine7,1)} {e8b} {celln(fine8,1)} {e9a} {celln(fine8,1)} {e9b} {celln(fine9,1)}
+ {e10a} {celln(fine9,1)} {e10b} {celln(fine10,1)} {e11a} {celln(fine10,1)} {e11b} {celln(fine11,1)}
+ {e12a} {celln(fine11,1)} {e12b} {celln(fine12,1)} {e13a} {celln(fine12,1)} {e13b} {celln(fine13,1)}
+ {e14a} {celln(fine13,1)} {e14b} {celln(fine14,1)} {e15a} {celln(fine14,1)} {e15b} {celln(fine15,1)}
+ {e16a} {celln(fine15,1)} {e16b} {celln(fine16,1)} {e17a} {celln(fine16,1)} {e17b} {celln(fine17,1)}
+ {e18a} {celln(fine17,1)} {e18b} {celln(fine18,1)} {e19a} {celln(fine18,1)} {e19b} {celln(fine19,1)}
+ {e20a} {celln(fine19,1)} {e20b} {celln(fine20,1)} {e21a} {celln(fine20,1)} {e21b} {celln(fine21,1)}
+ {e22a} {celln(fine21,1)} {e22b} {celln(fine22,1)} {e23a} {celln(fine22,1)} {e23b} {celln(fine23,1)}
+ {e24a} {celln(fine23,1)} {e24b} {celln(fine24,1)} {e25a} {celln(fine24,1)} {e25b} {celln(fine25,1)}
+ {e26a} {celln(fine25,1)} {e26b} {celln(fine26,1)})
vfcell0 fcell_src0 0 pwl(0 {celln(fine0,0)} {e1a} {celln(fine0,0)} {e1b} {celln(fine1,0)}
+ {e2a} {celln(fine1,0)} {e2b} {celln(fine2,0)} {e3a} {celln(fine2,0)} {e3b} {celln(fine3,0)}
+ {e4a} {celln(fine3,0)} {e4b} {celln(fine4,0)} {e5a} {celln(fine4,0)} {e5b} {celln(fine5,0)}
+ {e6a} {celln(fine5,0)} {e6b} {celln(fine6,0)} {e7a} {celln(fine6,0)} {e7b} {celln(fine7,0)}
+ {e8a} {celln(fine7,0)} {e8b} {celln(fine8,0)} {e9a} {celln(fine8,0)} {e9b} {celln(fine9,0)}
+ {e10a} {celln(fine9,0)} {e10b} {celln(fine10,0)} {e11a} {celln(fine10,0)} {e11b} {celln(fine11,0)}
+ {e12a} {celln(fine11,0)} {e12b} {celln(fine12,0)} {e13a} {celln(fine12,0)} {e13b} {celln(fine13,0)}
+ {e14a} {celln(fine13,0)} {e14b} {celln(fine14,0)} {e15a} {celln(fine14,0)} {e15b} {celln(fine15,0)}
+ {e16a} {celln(fine15,0)} {e16b} {celln(fine16,0)} {e17a} {celln(fine16,0)} {e17b} {celln(fine17,0)}
+ {e18a} {celln(fine17,0)} {e18b} {celln(fine18,0)} {e19a} {celln(fine18,0)} {e19b} {celln(fine19,0)}
+ {e20a} {celln(fine19,0)} {e20b} {celln(fine20,0)} {e21a} {celln(fine20,0)} {e21b} {celln(fine21,0)}
+ {e22a} {celln(fine21,0)} {e22b} {celln(fine22,0)} {e23a} {celln(fine22,0)} {e23b} {celln(fine23,0)}
+ {e24a} {celln(fine23,0)} {e24b} {celln(fine24,0)} {e25a} {celln(fine24,0)} {e25b} {celln(fine25,0)}
+ {e26a} {celln(fine25,0)} {e26b} {celln(fine26,0)})
vfine3 fine_src3 0 pwl(0 {bitn(fine0,8)} {e1a} {bitn(fine0,8)} {e1b} {bitn(fine1,8)}
+ {e2a} {bitn(fine1,8)} {e2b} {bitn(fine2,8)} {e3a} {bitn(fine2,8)} {e3b} {bitn(fine3,8)}
+ {e4a} {bitn(fine3,8)} {e4b} {bitn(fine4,8)} {e5a} {bitn(fine4,8)} {e5b} {bitn(fine5,8)}
+ {e6a} {bitn(fine5,8)} {e6b} {bitn(fine6,8)} {e7a} {bitn(fine6,8)} {e7b} {bitn(fine7,8)}
+ {e8a} {bitn(fine7,8)} {e8b} {bitn(fine8,8)} {e9a} {bitn(fine8,8)} {e9b} {bitn(fine9,8)}
+ {e10a} {bitn(fine9,8)} {e10b} {bitn(fine10,8)} {e11a} {bitn(fine10,8)} {e11b} {bitn(fine11,8)}
+ {e12a} {bitn(fine11,8)} {e12b} {bitn(fine12,8)} {e13a} {bitn(fine12,8)} {e13b} {bitn(fine13,8)}
+ {e14a} {bitn(fine13,8)} {e14b} {bitn(fine14,8)} {e15a} {bitn(fine14,8)} {e15b} {bitn(fine15,8)}
+ {e16a} {bitn(fine15,8)} {e16b} {bitn(fine16,8)} {e17a} {bitn(fine16,8)} {e17b} {bitn(fine17,8)}
+ {e18a} {bitn(fine17,8)} {e18b} {bitn(fine18,8)} {e19a} {bitn(fine18,8)} {e19b} {bitn(fine19,8)}
+ {e20a} {bitn(fine19,8)} {e20b} {bitn(fine20,8)} {e21a} {bitn(fine20,8)} {e21b} {bitn(fine21,8)}
+ {e22a} {bitn(fine21,8)} {e22b} {bitn(fine22,8)} {e23a} {bitn(fine22,8)} {e23b} {bitn(fine23,8)}
+ {e24a} {bitn(fine23,8)} {e24b} {bitn(fine24,8)} {e25a} {bitn(fine24,8)} {e25b} {bitn(fine25,8)}
+ {e26a} {bitn(fine25,8)} {e26b} {bitn(fine26,8)})
vfine2 fine_src2 0 pwl(0 {bitn(fine0,4)} {e1a} {bitn(fine0,4)} {e1b} {bitn(fine1,4)}
+ {e2a} {bitn(fine1,4)} {e2b} {bitn(fine2,4)} {e3a} {bitn(fine2,4)} {e3b} {bitn(fine3,4)}
+ {e4a} {bitn(fine3,4)} {e4b} {bitn(fine4,4)} {e5a} {bitn(fine4,4)} {e5b} {bitn(fine5,4)}
+ {e6a} {bitn(fine5,4)} {e6b} {bitn(fine6,4)} {e7a} {bitn(fine6,4)} {e7b} {bitn(fine7,4)}
+ {e8a} {bitn(fine7,4)} {e8b} {bitn(fine8,4)} {e9a} {bitn(fine8,4)} {e9b} {bitn(fine9,4)}
+ {e10a} {bitn(fine9,4)} {e10b} {bitn(fine10,4)} {e11a} {bitn(fine10,4)} {e11b} {bitn(fine11,4)}
+ {e12a} {bitn(fine11,4)} {e12b} {bitn(fine12,4)} {e13a} {bitn(fine12,4)} {e13b} {bitn(fine13,4)}
+ {e14a} {bitn(fine13,4)} {e14b} {bitn(fine14,4)} {e15a} {bitn(fine14,4)} {e15b} {bitn(fine15,4)}
+ {e16a} {bitn(fine15,4)} {e16b} {bitn(fine16,4)} {e17a} {bitn(fine16,4)} {e17b} {bitn(fine17,4)}
+ {e18a} {bitn(fine17,4)} {e18b} {bitn(fine18,4)} {e19a} {bitn(fine18,4)} {e19b} {bitn(fine19,4)}
+ {e20a} {bitn(fine19,4)} {e20b} {bitn(fine20,4)} {e21a} {bitn(fine20,4)} {e21b} {bitn(fine21,4)}
+ {e22a} {bitn(fine21,4)} {e22b} {bitn(fine22,4)} {e23a} {bitn(fine22,4)} {e23b} {bitn(fine23,4)}
+ {e24a} {bitn(fine23,4)} {e24b} {bitn(fine24,4)} {e25a} {bitn(fine24,4)} {e25b} {bitn(fine25,4)}
+ {e26a} {bitn(fine25,4)} {e26b} {bitn(fine26,4)})
vfine1 fine_src1 0 pwl(0 {bitn(fine0,2)} {e1a} {bitn(fine0,2)} {e1b} {bitn(fine1,2)}
+ {e2a} {bitn(fine1,2)} {e2b} {bitn(fine2,2)} {e3a} {bitn(fine2,2)} {e3b} {bitn(fine3,2)}
+ {e4a} {bitn(fine3,2)} {e4b} {bitn(fine4,2)} {e5a} {bitn(fine4,2)} {e5b} {bitn(fine5,2)}
+ {e6a} {bitn(fine5,2)} {e6b} {bitn(fine6,2)} {e7a} {bitn(fine6,2)} {e7b} {bitn(fine7,2)}
+ {e8a} {bitn(fine7,2)} {e8b} {bitn(fine8,2)} {e9a} {bitn(fine8,2)} {e9b} {bitn(fine9,2)}
+ {e10a} {bitn(fine9,2)} {e10b} {bitn(fine10,2)} {e11a} {bitn(fine10,2)} {e11b} {bitn(fine11,2)}
+ {e12a} {bitn(fine11,2)} {e12b} {bitn(fine12,2)} {e13a} {bitn(fine12,2)} {e13b} {bitn(fine13,2)}
+ {e14a} {bitn(fine13,2)} {e14b} {bitn(fine14,2)} {e15a} {bitn(fine14,2)} {e15b} {bitn(fine15,2)}
+ {e16a} {bitn(fine15,2)} {e16b} {bitn(fine16,2)} {e17a} {bitn(fine16,2)} {e17b} {bitn(fine17,2)}
+ {e18a} {bitn(fine17,2)} {e18b} {bitn(fine18,2)} {e19a} {bitn(fine18,2)} {e19b} {bitn(fine19,2)}
+ {e20a} {bitn(fine19,2)} {e20b} {bitn(fine20,2)} {e21a} {bitn(fine20,2)} {e21b} {bitn(fine21,2)}
+ {e22a} {bitn(fine21,2)} {e22b} {bitn(fine22,2)} {e23a} {bitn(fine22,2)} {e23b} {bitn(fine23,2)}
+ {e24a} {bitn(fine23,2)} {e24b} {bitn(fine24,2)} {e25a} {bitn(fine24,2)} {e25b} {bitn(fine25,2)}
+ {e26a} {bitn(fine25,2)} {e26b} {bitn(fine26,2)})
vfine0 fine_src0 0 pwl(0 {bitn(fine0,1)} {e1a} {bitn(fine0,1)} {e1b} {bitn(fine1,1)}
+ {e2a} {bitn(fine1,1)} {e2b} {bitn(fine2,1)} {e3a} {bitn(fine2,1)} {e3b} {bitn(fine3,1)}
+ {e4a} {bitn(fine3,1)} {e4b} {bitn(fine4,1)} {e5a} {bitn(fine4,1)} {e5b} {bitn(fine5,1)}
+ {e6a} {bitn(fine5,1)} {e6b} {bitn(fine6,1)} {e7a} {bitn(fine6,1)} {e7b} {bitn(fine7,1)}
+ {e8a} {bitn(fine7,1)} {e8b} {bitn(fine8,1)} {e9a} {bitn(fine8,1)} {e9b} {bitn(fine9,1)}
+ {e10a} {bitn(fine9,1)} {e10b} {bitn(fine10,1)} {e11a} {bitn(fine10,1)} {e11b} {bitn(fine11,1)}
+ {e12a} {bitn(fine11,1)} {e12b} {bitn(fine12,1)} {e13a} {bitn(fine12,1)} {e13b} {bitn(fine13,1)}
+ {e14a} {bitn(fine13,1)} {e14b} {bitn(fine14,1)} {e15a} {bitn(fine14,1)} {e15b} {bitn(fine15,1)}
+ {e16a} {bitn(fine15,1)} {e16b} {bitn(fine16,1)} {e17a} {bitn(fine16,1)} {e17b} {bitn(fine17,1)}
+ {e18a} {bitn(fine17,1)} {e18b} {bitn(fine18,1)} {e19a} {bitn(fine18,1)} {e19b} {bitn(fine19,1)}
+ {e20a} {bitn(fine19,1)} {e20b} {bitn(fine20,1)} {e21a} {bitn(fine20,1)} {e21b} {bitn(fine21,1)}
+ {e22a} {bitn(fine21,1)} {e22b} {bitn(fine22,1)} {e23a} {bitn(fine22,1)} {e23b} {bitn(fine23,1)}
+ {e24a} {bitn(fine23,1)} {e24b} {bitn(fine24,1)} {e25a} {bitn(fine24,1)} {e25b} {bitn(fine25,1)}
+ {e26a} {bitn(fine25,1)} {e26b} {bitn(fine26,1)})

* kick the tank
.ic v(tankp)=0.715 v(tankn)=0.585

* Start the slow nodes at their levels under the swing: the buffers' self-biased inputs settle
* over about 3 ns, and the coarse switch nodes, whose mean falls by drop_off or drop_on as soon
* as the tank swings, climb back through their bias resistors over tens of nanoseconds.
.param bias_in=0.853 drop_off=0.08 drop_on=0.009
.func switch_node(c, w) {bitn(c,w) > 0.5 ? vdd+drop_off : drop_on}
.ic v(xbufadc.gp)={bias_in} v(xbufadc.gn)={bias_in} v(xbufdiv.gp)={bias_in} v(xbufdiv.gn)={bias_in}
.ic v(xcore.xcoarse.xbit4.a)={switch_node(coarse,16)} v(xcore.xcoarse.xbit4.b)={switch_node(coarse,16)}
.ic v(xcore.xcoarse.xbit3.a)={switch_node(coarse,8)} v(xcore.xcoarse.xbit3.b)={switch_node(coarse,8)}
.ic v(xcore.xcoarse.xbit2.a)={switch_node(coarse,4)} v(xcore.xcoarse.xbit2.b)={switch_node(coarse,4)}
.ic v(xcore.xcoarse.xbit1.a)={switch_node(coarse,2)} v(xcore.xcoarse.xbit1.b)={switch_node(coarse,2)}
.ic v(xcore.xcoarse.xbit0.a)={switch_node(coarse,1)} v(xcore.xcoarse.xbit0.b)={switch_node(coarse,1)}

.control
set num_threads=1
option method=trap
save v(tankp) v(tankn) v(fcell14) v(fcell13) v(fcell12) v(fcell11) v(fcell10) v(fcell9) v(fcell8) v(fcell7) v(fcell6) v(fcell5) v(fcell4) v(fcell3) v(fcell2) v(fcell1) v(fcell0) v(fine3) v(fine2) v(fine1) v(fine0) v(xbufadc.gp) v(xbufdiv.gp) v(xcore.xcoarse.xbit4.a) v(xcore.xcoarse.xbit3.a) v(xcore.xcoarse.xbit2.a) v(xcore.xcoarse.xbit1.a) v(xcore.xcoarse.xbit0.a)
tran $&t_step $&t_stop 0 $&t_step
set wr_vecnames
set wr_singlescale
wrdata waves.txt v(tankp) v(tankn) v(fcell14) v(fcell13) v(fcell12) v(fcell11) v(fcell10) v(fcell9) v(fcell8) v(fcell7) v(fcell6) v(fcell5) v(fcell4) v(fcell3) v(fcell2) v(fcell1) v(fcell0) v(fine3) v(fine2) v(fine1) v(fine0) v(xbufadc.gp) v(xbufdiv.gp) v(xcore.xcoarse.xbit4.a) v(xcore.xcoarse.xbit3.a) v(xcore.xcoarse.xbit2.a) v(xcore.xcoarse.xbit1.a) v(xcore.xcoarse.xbit0.a)
.endc
.end
