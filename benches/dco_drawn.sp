DCO band ends, drawn core

* signoff supplies the models, the core (extracted, or its schematic with --schematic) and
* the blocks around it from spice.include of the core's configuration. signoff sim writes the
* whole deck as run.sp in its run folder, where ngspice -b run.sp runs it again by hand (with
* set ngbehavior=hsa in .spiceinit, as signoff starts it) and python3 benches/dco_drawn.py
* --dir FOLDER measures it.

.param vdd=1.8 coil_q=11
.param coarse=0 fine=0 t_stop=3.2n t_settle=1n t_step=2p

* bank codes, active low at the drivers
.param cn4={vdd*(1-(floor(coarse/16)-2*floor(coarse/32)))}
.param cn3={vdd*(1-(floor(coarse/8)-2*floor(coarse/16)))}
.param cn2={vdd*(1-(floor(coarse/4)-2*floor(coarse/8)))}
.param cn1={vdd*(1-(floor(coarse/2)-2*floor(coarse/4)))}
.param cn0={vdd*(1-(coarse-2*floor(coarse/2)))}
.param cells={floor(fine/16)}
.param fn3={vdd*(1-(floor(fine/8)-2*floor(fine/16)))}
.param fn2={vdd*(1-(floor(fine/4)-2*floor(fine/8)))}
.param fn1={vdd*(1-(floor(fine/2)-2*floor(fine/4)))}
.param fn0={vdd*(1-(fine-2*floor(fine/2)))}

* supplies, the core and bias on their own
vcore vddcore 0 {vdd}
vaux vdd 0 {vdd}

* oscillator
xbias vddcore vbp vref vddcore 0 bias
xcore tankp tankn ct vbp coarse4 coarse3 coarse2 coarse1 coarse0
+ fcell14 fcell13 fcell12 fcell11 fcell10 fcell9 fcell8 fcell7 fcell6 fcell5 fcell4 fcell3 fcell2 fcell1 fcell0
+ fine3 fine2 fine1 fine0 vddcore 0 dco_core
xcoil tankp tankn ct 0 coil

* bank drivers and their inputs
xdrivers coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+ fcell_n14 fcell_n13 fcell_n12 fcell_n11 fcell_n10 fcell_n9 fcell_n8 fcell_n7 fcell_n6 fcell_n5 fcell_n4 fcell_n3 fcell_n2 fcell_n1 fcell_n0
+ fine_n3 fine_n2 fine_n1 fine_n0
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fcell14 fcell13 fcell12 fcell11 fcell10 fcell9 fcell8 fcell7 fcell6 fcell5 fcell4 fcell3 fcell2 fcell1 fcell0
+ fine3 fine2 fine1 fine0 vdd 0 bank_drivers
vcn4 coarse_n4 0 {cn4}
vcn3 coarse_n3 0 {cn3}
vcn2 coarse_n2 0 {cn2}
vcn1 coarse_n1 0 {cn1}
vcn0 coarse_n0 0 {cn0}
vfc14 fcell_n14 0 {cells > 14 ? 0 : vdd}
vfc13 fcell_n13 0 {cells > 13 ? 0 : vdd}
vfc12 fcell_n12 0 {cells > 12 ? 0 : vdd}
vfc11 fcell_n11 0 {cells > 11 ? 0 : vdd}
vfc10 fcell_n10 0 {cells > 10 ? 0 : vdd}
vfc9 fcell_n9 0 {cells > 9 ? 0 : vdd}
vfc8 fcell_n8 0 {cells > 8 ? 0 : vdd}
vfc7 fcell_n7 0 {cells > 7 ? 0 : vdd}
vfc6 fcell_n6 0 {cells > 6 ? 0 : vdd}
vfc5 fcell_n5 0 {cells > 5 ? 0 : vdd}
vfc4 fcell_n4 0 {cells > 4 ? 0 : vdd}
vfc3 fcell_n3 0 {cells > 3 ? 0 : vdd}
vfc2 fcell_n2 0 {cells > 2 ? 0 : vdd}
vfc1 fcell_n1 0 {cells > 1 ? 0 : vdd}
vfc0 fcell_n0 0 {cells > 0 ? 0 : vdd}
vfn3 fine_n3 0 {fn3}
vfn2 fine_n2 0 {fn2}
vfn1 fine_n1 0 {fn1}
vfn0 fine_n0 0 {fn0}

* ADC clock buffer into a clkbuf_8 and 50 fF
xbufadc tankp tankn adc_clk vdd 0 cml2cmos
xadc adc_clk 0 0 vdd vdd adc_drv sky130_fd_sc_hd__clkbuf_8
xcadc adc_clk 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* divider buffer into the divider's first stage, which alone loads it
xbufdiv tankp tankn dco_clk vdd 0 cml2cmos
xdiv0 dco_clk 0 vdd 0 div2 vdd 0 div32_stage s=4

* kick the tank
* The coarse bench's start, near the settled energy. On the extracted core at ss
* with every capacitor on, the frequency first rises for about 1 ns and only then
* settles as one exponential, so the post script fits from 1 ns of a 3.2 ns run.
.ic v(tankp)=0.71 v(tankn)=0.59

.csparam t_stop={t_stop} t_settle={t_settle} t_step={t_step}

.control
set num_threads=1
option method=trap
set wr_vecnames
set wr_singlescale
save time v(tankp) v(tankn) i(vcore)

* run 0 every capacitor off, run 1 every capacitor on; run K writes dco_drawn_tank_K.txt
compose codes values 0 0 31 255
echo SETTLE $&t_settle
let runs = length(codes) / 2
let k = 0
while k < runs
  let c = codes[2 * k]
  let f = codes[2 * k + 1]
  alterparam coarse = $&c
  alterparam fine = $&f
  reset
  tran $&t_step $&t_stop 0 $&t_step

  * swing and core current after the settling start
  * Each figure starts from a value that fails, because a failed meas keeps the old one.
  let tank_max = -1
  let tank_min = 10
  let core_current = 1
  meas tran tank_max max v(tankp) from=$&t_settle to=$&t_stop
  meas tran tank_min min v(tankp) from=$&t_settle to=$&t_stop
  meas tran core_current avg i(vcore) from=$&t_settle to=$&t_stop
  let vd = v(tankp) - v(tankn)
  set run = "$&k"
  wrdata dco_drawn_tank_{$run}.txt vd
  echo RESULT $&k $&c $&f $&tank_max $&tank_min $&core_current
  rusage time
  let k = k + 1
end
echo DONE $&k
quit 0
.endc
.end
