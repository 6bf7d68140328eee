DCO noise bench

* Corner header, cells, dco_core and the kick sources come from dco_noise_setup.inc,
* which benches/dco_noise.py writes beside a copy of this deck. smallsignal=0 runs the
* transient, smallsignal=1 the operating point and the tank's differential impedance.
.include dco_noise_setup.inc

.param coarse=16 fine=128 supply=1 itrim=0 smallsignal=0
.param tstop=12n tstart=8n tmax=2p fstart=2.5e9 fstop=4e9
.param vsup={vdd*supply}
.csparam smallsignal={smallsignal} tstop={tstop} tstart={tstart} tmax={tmax} fstart={fstart} fstop={fstop}

* supply of the oscillator, its bias, drivers and buffers
vsup vdd 0 {vsup}
vload vload 0 {vdd}

* bias, with a trim sink on vbp that moves the tail by 40 times its current
xbias vdd vbp vref vdd 0 bias
itrim vbp 0 dc {itrim}

* core and coil
xcore tankp tankn ct vbp coarse4 coarse3 coarse2 coarse1 coarse0
+ fcell14 fcell13 fcell12 fcell11 fcell10 fcell9 fcell8 fcell7 fcell6 fcell5 fcell4 fcell3 fcell2 fcell1 fcell0
+ fine3 fine2 fine1 fine0 vdd 0 dco_core
xcoil tankp tankn ct 0 coil

* bank drivers, active-low inputs from the codes
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.func low(on) {on > 0.5 ? 0 : vsup}
vc4 coarse_n4 0 {low(bit(coarse, 4))}
vc3 coarse_n3 0 {low(bit(coarse, 3))}
vc2 coarse_n2 0 {low(bit(coarse, 2))}
vc1 coarse_n1 0 {low(bit(coarse, 1))}
vc0 coarse_n0 0 {low(bit(coarse, 0))}
vfc14 fcell_n14 0 {low(floor(fine/16) > 14)}
vfc13 fcell_n13 0 {low(floor(fine/16) > 13)}
vfc12 fcell_n12 0 {low(floor(fine/16) > 12)}
vfc11 fcell_n11 0 {low(floor(fine/16) > 11)}
vfc10 fcell_n10 0 {low(floor(fine/16) > 10)}
vfc9 fcell_n9 0 {low(floor(fine/16) > 9)}
vfc8 fcell_n8 0 {low(floor(fine/16) > 8)}
vfc7 fcell_n7 0 {low(floor(fine/16) > 7)}
vfc6 fcell_n6 0 {low(floor(fine/16) > 6)}
vfc5 fcell_n5 0 {low(floor(fine/16) > 5)}
vfc4 fcell_n4 0 {low(floor(fine/16) > 4)}
vfc3 fcell_n3 0 {low(floor(fine/16) > 3)}
vfc2 fcell_n2 0 {low(floor(fine/16) > 2)}
vfc1 fcell_n1 0 {low(floor(fine/16) > 1)}
vfc0 fcell_n0 0 {low(floor(fine/16) > 0)}
vf3 fine_n3 0 {low(bit(fine, 3))}
vf2 fine_n2 0 {low(bit(fine, 2))}
vf1 fine_n1 0 {low(bit(fine, 1))}
vf0 fine_n0 0 {low(bit(fine, 0))}
xdrivers coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+ fcell_n14 fcell_n13 fcell_n12 fcell_n11 fcell_n10 fcell_n9 fcell_n8 fcell_n7 fcell_n6 fcell_n5 fcell_n4 fcell_n3 fcell_n2 fcell_n1 fcell_n0
+ fine_n3 fine_n2 fine_n1 fine_n0
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fcell14 fcell13 fcell12 fcell11 fcell10 fcell9 fcell8 fcell7 fcell6 fcell5 fcell4 fcell3 fcell2 fcell1 fcell0
+ fine3 fine2 fine1 fine0 vdd 0 bank_drivers

* output buffer into the ADC clock driver stand-in, divider buffer into div32's clock input
xbufadc tankp tankn adc_clk vdd 0 cml2cmos
xadc adc_clk 0 0 vload vload adc_drv sky130_fd_sc_hd__clkbuf_8
xcadc adc_clk 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbufdiv tankp tankn dco_clk vdd 0 cml2cmos
vdivrst div_rst_n 0 {vdd}
vpre pre 0 0
xdiv dco_clk div_rst_n pre pre pre pre pre div_raw vload 0 div32

* differential test current for the impedance, silent in the transient
iac tankn tankp dc 0 ac 1

* Source stepping at once finds the same operating point sooner than plain Newton and gmin stepping,
* which fail first at tt and ff. Only the divider's latch state can differ between the two.
.options sparse gminsteps=0 noopiter

.control
set num_threads=1
option method=trap
option bypass=0
set wr_vecnames
set wr_singlescale
if smallsignal < 0.5
  * KLU runs the transient faster; it gives a wrong AC sweep, which stays on Sparse.
  option klu
  op
  echo RESULT itail $&@m.xcore.xtail.msky130_fd_pr__pfet_01v8[id]
  save v(tankp) v(tankn) v(ct) i(vsup)
  tran $&tmax $&tstop 0 $&tmax
  let vd = v(tankp) - v(tankn)
  * A failed meas keeps the old value, so each starts from one that fails.
  let isup = 1
  let vdmax = -1
  meas tran isup avg i(vsup) from=$&tstart to=$&tstop
  meas tran vdmax max vd from=$&tstart to=$&tstop
  echo RESULT isup $&isup
  echo RESULT vdmax $&vdmax
  wrdata dco_noise_wave.txt v(tankp) v(tankn) v(ct)
else
  op
  echo RESULT gm $&@m.xcore.xpairp.msky130_fd_pr__nfet_01v8_lvt[gm]
  echo RESULT gds $&@m.xcore.xpairp.msky130_fd_pr__nfet_01v8_lvt[gds]
  echo RESULT itail $&@m.xcore.xtail.msky130_fd_pr__pfet_01v8[id]
  echo RESULT vtank $&v(tankp)
  echo RESULT vct $&v(ct)
  ac lin 301 $&fstart $&fstop
  let zd = v(tankp) - v(tankn)
  wrdata dco_noise_ac.txt real(zd) imag(zd)
end
.endc
.end
