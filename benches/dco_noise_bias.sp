DCO noise at one bias point of the cycle

* The tank and tail nodes are held at their voltages at one instant of the
* steady cycle, and .noise gives each device's current into those nodes,
* weighted by the node's ISF (wp, wn, wct in rad/C), at out. The coil sits on
* its own held ports, because held tank nodes would short it at DC.
* dco_noise_setup.inc comes from benches/dco_noise.py, as for dco_noise.sp.
* The script also replaces the lines between "* points" and "* end of points"
* with one block for each bias point, which sets the held voltages and the
* weights with alter, so that the netlist is read once for every point.
.include dco_noise_setup.inc

.param coarse=16 fine=128 supply=1 itrim=0
.param vp=0.65 vn=0.65 vct=0.65 wp=0 wn=0 wct=0
.param f0=3.2e9 flow=1e6
.param vsup={vdd*supply}
.csparam f0={f0} flow={flow} flow10={flow/10}

vsup vdd 0 {vsup}
vload vload 0 {vdd}

* held nodes
vtp tankp 0 dc {vp}
vtn tankn 0 dc {vn}
vtct ct 0 dc {vct}

xbias vdd vbp vref vdd 0 bias
itrim vbp 0 dc {itrim}

xcore tankp tankn ct vbp coarse4 coarse3 coarse2 coarse1 coarse0
+ fcell14 fcell13 fcell12 fcell11 fcell10 fcell9 fcell8 fcell7 fcell6 fcell5 fcell4 fcell3 fcell2 fcell1 fcell0
+ fine3 fine2 fine1 fine0 vdd 0 dco_core

* coil on its own ports, held at AC ground
vcp coilp 0 dc 0
vcn coiln 0 dc 0
vcct coilct 0 dc 0
xcoil coilp coiln coilct 0 coil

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

xbufadc tankp tankn adc_clk vdd 0 cml2cmos
xadc adc_clk 0 0 vload vload adc_drv sky130_fd_sc_hd__clkbuf_8
xcadc adc_clk 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbufdiv tankp tankn dco_clk vdd 0 cml2cmos
vdivrst div_rst_n 0 {vdd}
vpre pre 0 0
xdiv dco_clk div_rst_n pre pre pre pre pre div_raw vload 0 div32

* ISF-weighted sum of the held nodes' currents; the coil's tap sees the tail node's ISF
hwtp out out1 vtp {wp}
hwcp out1 out2 vcp {wp}
hwtn out2 out3 vtn {wn}
hwcn out3 out4 vcn {wn}
hwtct out4 out5 vtct {wct}
hwcct out5 0 vcct {wct}

* input for .noise, not connected to the circuit
vin in 0 dc 0 ac 1
rin in 0 1k

* Source stepping at once finds each held point's operating point in about a fifth of the time of plain
* Newton and gmin stepping, which fail first at tt and ff. Only the divider's latch state can differ.
.options sparse gminsteps=0 noopiter

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* points
* Each noise analysis finds its own operating point.
noise v(out) vin dec 1 $&flow10 $&flow 1
setplot noise1
wrdata dco_noise_low.txt all
noise v(out) vin lin 1 $&f0 $&f0 1
setplot noise3
wrdata dco_noise_high.txt all
echo RESULT done 1
* end of points
.endc
.end
