PLL transistor loop

* Corner, cells, start levels and timing come from loop_params.inc in the run
* folder, which benches/loop.py writes beside a copy of this deck. The logic
* holds its preset codes unless closed=1. With closed=1 the deck moves the
* reference once, at t_align, so that the divided clock lags it by step_error
* at the next edge, and the loop runs from there.
.include loop_params.inc

* loop supply, measured
vdd vdd 0 {vdd}
* load supply, not part of the loop
vload vload 0 {vdd}

* reference, 50 ohm and 100 ps edges
vref ref_src 0 pulse(0 {vdd} {ref_delay} 100p 100p 4.9n 10n)
rref ref_src ref_in 50

* divider release
vdivrst div_rst_src 0 pwl(0 0 {div_release} 0 {div_release+100p} {vdd})
rdivrst div_rst_src div_rst_in 50

* logic reset and loop run
* Icarus applies the asynchronous reset only on a falling edge
vrst rst_src 0 pwl(0 {vdd} 1p {vdd} 2p 0 {logic_release} 0 {logic_release+100p} {vdd})
vrun run_src 0 pwl(0 0 {run_at} 0 {run_at+100p} {vdd*closed})

xtop ref_in vdd div_rst_in preset4 preset3 preset2 preset1 preset0
+ coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+ fcell_n14 fcell_n13 fcell_n12 fcell_n11 fcell_n10 fcell_n9 fcell_n8 fcell_n7 fcell_n6 fcell_n5 fcell_n4 fcell_n3 fcell_n2 fcell_n1 fcell_n0
+ fine_n3 fine_n2 fine_n1 fine_n0
+ dec ref_clk div ref_logic div_logic adc_clk vdd 0 pll_top

* clock pins of the logic's flops behind their own buffers, about 20 fF each (estimate)
xclogic ref_logic 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcdiv div_logic 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* ADC clock driver stand-in
xadc adc_clk 0 0 vload vload adc_drv sky130_fd_sc_hd__clkbuf_8
xcadc adc_clk 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* logic through d_cosim
abridge_in [ref_logic rst_src dec run_src] [clk_d rst_d dec_d run_d] bridge_in
* one threshold: a band between in_low and in_high gives an unknown state, and Verilog counts 0-x and x-1 as two rising edges
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* 32 outputs: d_cosim with Icarus hangs on a wider vector
alogic [clk_d rst_d dec_d run_d]
+ [fc14 fc13 fc12 fc11 fc10 fc9 fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0 fn3 fn2 fn1 fn0 cn4 cn3 cn2 cn1 cn0 p4 p3 p2 p1 p0 g1 g0 lk] logic
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=10e-12
abridge_out [fc14 fc13 fc12 fc11 fc10 fc9 fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0 fn3 fn2 fn1 fn0 cn4 cn3 cn2 cn1 cn0 p4 p3 p2 p1 p0 g1 g0]
+ [fcell_n14 fcell_n13 fcell_n12 fcell_n11 fcell_n10 fcell_n9 fcell_n8 fcell_n7 fcell_n6 fcell_n5 fcell_n4 fcell_n3 fcell_n2 fcell_n1 fcell_n0
+ fine_n3 fine_n2 fine_n1 fine_n0
+ coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0 preset4 preset3 preset2 preset1 preset0
+ gear1 gear0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* KLU solves this deck about 15 % faster than Sparse
.options klu

.control
set num_threads=1
option method=trap
* Keep the default tolerances and no device bypass. Loosened abstol and vntol
* moved the DCO by 1 MHz and made it wander, and bypass moved it by 0.3 to
* 2.3 MHz and let the coarse bank's switch nodes creep.
option bypass=0

save time v(xtop.tankp) v(xtop.tankn) v(ref_clk) v(div) v(dec) i(vdd)
+ v(fcell_n14) v(fcell_n13) v(fcell_n12) v(fcell_n11) v(fcell_n10) v(fcell_n9) v(fcell_n8) v(fcell_n7) v(fcell_n6) v(fcell_n5) v(fcell_n4) v(fcell_n3) v(fcell_n2) v(fcell_n1) v(fcell_n0)
+ v(fine_n3) v(fine_n2) v(fine_n1) v(fine_n0) v(gear1) v(gear0)
+ v(xtop.xcore.xcoarse.xbit0.a) v(xtop.xcore.xcoarse.xbit0.b) v(xtop.xcore.xcoarse.xbit1.a) v(xtop.xcore.xcoarse.xbit1.b) v(xtop.xcore.xcoarse.xbit2.a) v(xtop.xcore.xcoarse.xbit2.b) v(xtop.xcore.xcoarse.xbit3.a) v(xtop.xcore.xcoarse.xbit3.b) v(xtop.xcore.xcoarse.xbit4.a) v(xtop.xcore.xcoarse.xbit4.b)

if closed < 0.5
  tran $&t_step $&t_stop 0 $&t_step
else
  * held run to t_align, between the reference edges before the start edge
  stop when time = $&t_align
  tran $&t_step $&t_stop 0 $&t_step

  * divided edge at the start edge, from the tank's held period
  * Only one divided edge after the late first one is held, so the tank gives the period.
  meas tran div_last when v(div)=$&half rise=last
  meas tran ref_last when v(ref_clk)=$&half rise=last
  let tank = v(xtop.tankp) - v(xtop.tankn)
  meas tran tank_back when tank=0 rise=1 td=$&t_back
  meas tran tank_last when tank=0 rise=last
  unlet tank
  let tank_cycles = floor((tank_last - tank_back) * f_target + 0.5)
  let period = divide * (tank_last - tank_back) / tank_cycles
  let shift = div_last + period - step_error - ref_last - ref_period
  * a larger move would leave the last edge past the stop
  if abs(shift) > max_shift
    echo error: the divided clock is too far from the reference to move it
    quit 1
  end

  * keep the reference edges on the time-step grid
  let delay_new = floor((ref_delay + shift) / t_step + 0.5) * t_step
  echo reference moved from $&ref_delay to $&delay_new s
  alter @vref[pulse] = [ 0 $&vdd $&delay_new 100p 100p 4.9n 10n ]
  resume
end

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.txt v(xtop.tankp) v(xtop.tankn) v(ref_clk) v(div) v(dec) i(vdd)
+ v(fcell_n14) v(fcell_n13) v(fcell_n12) v(fcell_n11) v(fcell_n10) v(fcell_n9) v(fcell_n8) v(fcell_n7) v(fcell_n6) v(fcell_n5) v(fcell_n4) v(fcell_n3) v(fcell_n2) v(fcell_n1) v(fcell_n0)
+ v(fine_n3) v(fine_n2) v(fine_n1) v(fine_n0) v(gear1) v(gear0)
+ v(xtop.xcore.xcoarse.xbit0.a) v(xtop.xcore.xcoarse.xbit0.b) v(xtop.xcore.xcoarse.xbit1.a) v(xtop.xcore.xcoarse.xbit1.b) v(xtop.xcore.xcoarse.xbit2.a) v(xtop.xcore.xcoarse.xbit2.b) v(xtop.xcore.xcoarse.xbit3.a) v(xtop.xcore.xcoarse.xbit3.b) v(xtop.xcore.xcoarse.xbit4.a) v(xtop.xcore.xcoarse.xbit4.b)
quit 0
.endc
.end
