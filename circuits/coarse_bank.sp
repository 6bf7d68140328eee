* Coarse capacitor bank

.subckt coarse_bank tankp tankn coarse4 coarse3 coarse2 coarse1 coarse0 vdd vss
xbit4 tankp tankn coarse4 vdd vss coarse_bit units=16
xbit3 tankp tankn coarse3 vdd vss coarse_bit units=8
xbit2 tankp tankn coarse2 vdd vss coarse_bit units=4
xbit1 tankp tankn coarse1 vdd vss coarse_bit units=2
xbit0 tankp tankn coarse0 vdd vss coarse_bit units=1
.ends

.subckt coarse_bit tankp tankn bit vdd vss units=1
* MIM pair, 18.6 fF each; 2.9 um keeps the top band's step near 0.52% at ss
xcp tankp a sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 mult={units} m={units}
xcn tankn b sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 mult={units} m={units}

* switch, 6.4 um a unit for about 0.42 mS of bank loss a side at ss with all bits on
xsw a bit b vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.86 as=1.86 pd=13.38 ps=13.38 mult={units} m={units}

* bias, 150 kohm at 27 C and 110 kohm at 125 C keeps each off bit under 10 uS of loss
xra a bias vss sky130_fd_pr__res_xhigh_po w=0.35 l=20
xrb b bias vss sky130_fd_pr__res_xhigh_po w=0.35 l=20
xbp bias bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbn bias bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
