* Centre-tapped tank coil

.subckt coil tankp tankn ct vss
* two coupled halves, tap at the midpoint
.param ldiff=2.25n kcoil=0.5 lhalf={ldiff/(2*(1+kcoil))}
.param rseries={6.283185307*3.2e9*ldiff/coil_q}

lp tankp p1 {lhalf}
rp p1 ct {rseries/2}
rn ct n1 {rseries/2}
ln n1 tankn {lhalf}
kpn lp ln {kcoil}

* oxide to substrate, each end
csubp tankp vss 30f
csubn tankn vss 30f
.ends
