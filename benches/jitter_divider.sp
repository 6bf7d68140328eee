Divider jitter

* Models and cells for a run by hand at tt; benches/jitter_sources.py supplies the corner's own.
* jitter_hold.inc comes from benches/jitter_sources.py: with hold=0 it holds
* nothing, with hold=1 or 2 it holds every node at its voltage at one instant
* of the edge (vpoint picks the instant) and defines the weighted output, and
* with hold=3 it gives the kicks and every node's voltage at t_begin.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/cml2cmos.sp
.include ../circuits/div32.sp
.include ../circuits/bbpd.sp
.include jitter_hold.inc

.param vdd=1.8
* 0 edge transient, 1 held operating points, 2 held noise, 3 charge kicks
.param hold=0 points=1 kicks=1
.param held={(hold > 0.5) * (hold < 2.5)}
.param t_stop=3n t_max=1p fnoise=1e6
* time of the edge transient at which the kick runs start, from its node voltages
.param t_begin=0
* tank swing of the DCO per side, 0 to 1.2 V as the coarse bench measures it at tt
.param f_tank=3.2e9 v_cm=0.6 v_amp=0.6
.csparam hold={hold} points={points} kicks={kicks} t_stop={t_stop - t_begin} t_max={t_max} fnoise={fnoise} div_high={0.9*vdd}

vdd vdd 0 {vdd}
vpoint point 0 dc 0
* kick run, whose kick sources jitter_hold.inc defines
vkick kick 0 dc -1

* tank: a sine each side through 50 ohm; its noise is the DCO's, so the resistors are quiet
btp tank_p 0 v = held > 0.5 ? held_tank_p(v(point)) : v_cm + v_amp * sin(2 * pi * f_tank * (time + t_begin))
btn tank_n 0 v = held > 0.5 ? held_tank_n(v(point)) : v_cm - v_amp * sin(2 * pi * f_tank * (time + t_begin))
rtp tank_p tankp 50 noisy=0
rtn tank_n tankn 50 noisy=0
xbufdiv tankp tankn dco_clk vdd 0 cml2cmos

* divider release through the loop's reset buffer; preset 0 puts div's edge on the seventh clk edge
brst rst_src 0 v = held > 0.5 ? held_rst_src(v(point)) : vdd * pwl(time + t_begin, 0, 0, 0.15n, 0, 0.25n, 1, 1, 1)
rrst rst_src rst_in 50 noisy=0
xrstbuf rst_in 0 0 vdd vdd div_rst_n sky130_fd_sc_hd__buf_2
xdiv dco_clk div_rst_n 0 0 0 0 0 div_raw vdd 0 div32

* loads of the loop: the detector's buffer, the logic's clock buffer and pins, and the detector
xdivbuf div_raw 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_4
xdivlogic div 0 0 vdd vdd div_logic sky130_fd_sc_hd__clkbuf_2
xdivpins div_logic 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xdet 0 div dec vdd 0 bbpd
xdecload dec 0 0 vdd vdd dec_logic sky130_fd_sc_hd__inv_1

* input of .noise, not connected to the circuit
vin in 0 dc 0 ac 1
rin in 0 1k

.options sparse

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=10
if hold = 0
  * slow noise of the AC-coupled inputs at the operating point
  op
  noise v(xbufdiv.gp) vin dec 10 1e3 2e10
  setplot noise2
  echo RESULT gp_noise_v $&onoise_total
  noise v(xbufdiv.gn) vin dec 10 1e3 2e10
  setplot noise4
  echo RESULT gn_noise_v $&onoise_total
  * end the run once div's edge is through
  stop when v(div) > $&div_high
  tran 1p $&t_stop 0 $&t_max
  wrdata jitter_wave.txt all
end
if hold = 1
  dc vpoint 0 $&points 1
  wrdata jitter_currents.txt all
end
if hold = 2
  set appendwrite
  let k = 0
  while k < points - 0.5
    alter vpoint dc = k
    noise v(out) vin lin 1 $&fnoise $&fnoise 1
    wrdata jitter_noise.txt all
    destroy all
    let k = k + 1
  end
end
if hold = 3
  * output edges of each kick run, run 0 without kicks; every run starts at t_begin,
  * where the operating point holds the nodes at their .ic voltages from the edge transient
  set appendwrite
  stop when v(div) > $&div_high
  let k = 0
  while k < kicks - 0.5
    alter vkick dc = k
    * 2 ps steps against the kicks' 4 ps width: every run alike, so their differences hold
    tran 2p $&t_stop 0 2p
    wrdata jitter_kicks.txt v(dco_clk) v(xdiv.q0) v(xdiv.r0) v(div)
    destroy all
    let k = k + 1
  end
end
echo RESULT done 1
.endc
.end
