Detector input-referred jitter

* Models and cells for a run by hand at tt; benches/jitter_sources.py supplies the corner's own.
* jitter_hold.inc comes from benches/jitter_sources.py: the kicks' nodes, times
* and charges, the sample times, and with hold=1 or 2 every node held at its
* voltage at one instant (vpoint picks the instant) and the weighted output.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/bbpd.sp
.include jitter_hold.inc

.param vdd=1.8
* 0 edge transient, 1 held operating points, 2 held noise, 3 shifts and kicks
.param hold=0 points=1 kicks=1
.param held={(hold > 0.5) * (hold < 2.5)}
* sample times of the balance
.param t_s0=0.5n t_s1=0.55n t_s2=0.6n t_s3=0.65n t_s4=0.7n t_s5=0.75n
.param t_stop=0.8n t_max=0.5p fnoise=1e6
* step of the shift and kick runs, and the width of a kick; against 1 ps and 2 ps
* the balance's slope moves by 0.7 % or less at tt, ss and ff
.param t_kick=2p w_kick=4p
.csparam t_s0={t_s0} t_s1={t_s1} t_s2={t_s2} t_s3={t_s3} t_s4={t_s4} t_s5={t_s5}
.csparam hold={hold} points={points} kicks={kicks} t_stop={t_stop} t_max={t_max} fnoise={fnoise} t_kick={t_kick}

vdd vdd 0 {vdd}
vpoint point 0 dc 0
* kick or shift of this run, and the shift of div's edge
vkick kick 0 dc -1
bshift shift 0 v = kick_shift(v(kick))

* ref and div: 50 ohm, 100 ps edges, each through the loop's kit buffer, quiet as they are not the detector's
bref ref_src 0 v = held > 0.5 ? held_ref_src(v(point)) : vdd * pwl(time, 0, 0, 0.05n, 0, 0.15n, 1, 1, 1)
rref ref_src ref_in 50 noisy=0
xrefbuf ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xreflogic ref 0 0 vdd vdd ref_logic sky130_fd_sc_hd__clkbuf_2
xrefpins ref_logic 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
bdiv div_src 0 v = held > 0.5 ? held_div_src(v(point)) : vdd * pwl(time - v(shift), 0, 0, 0.05n, 0, 0.15n, 1, 1, 1)
rdiv div_src div_in 50 noisy=0
xdivbuf div_in 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_4
xdivlogic div 0 0 vdd vdd div_logic sky130_fd_sc_hd__clkbuf_2
xdivpins div_logic 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

xdet ref div dec vdd 0 bbpd
xdecload dec 0 0 vdd vdd dec_logic sky130_fd_sc_hd__inv_1

* charge kicks: a Gaussian of width w_kick and charge kick_charge into the node of index kick_node at kick_time
.func pulse(t) {exp(-(t / w_kick) ** 2) / (sqrt(pi) * w_kick)}
bk0 0 xdet.rb i = (abs(kick_node(v(kick)) - 0) < 0.5) * kick_charge(v(kick)) * pulse(time - kick_time(v(kick)))
bk1 0 xdet.db i = (abs(kick_node(v(kick)) - 1) < 0.5) * kick_charge(v(kick)) * pulse(time - kick_time(v(kick)))
bk2 0 xdet.ri i = (abs(kick_node(v(kick)) - 2) < 0.5) * kick_charge(v(kick)) * pulse(time - kick_time(v(kick)))
bk3 0 xdet.di i = (abs(kick_node(v(kick)) - 3) < 0.5) * kick_charge(v(kick)) * pulse(time - kick_time(v(kick)))
bk4 0 xdet.clk i = (abs(kick_node(v(kick)) - 4) < 0.5) * kick_charge(v(kick)) * pulse(time - kick_time(v(kick)))
bk5 0 xdet.tail i = (abs(kick_node(v(kick)) - 5) < 0.5) * kick_charge(v(kick)) * pulse(time - kick_time(v(kick)))
bk6 0 xdet.x1 i = (abs(kick_node(v(kick)) - 6) < 0.5) * kick_charge(v(kick)) * pulse(time - kick_time(v(kick)))
bk7 0 xdet.x2 i = (abs(kick_node(v(kick)) - 7) < 0.5) * kick_charge(v(kick)) * pulse(time - kick_time(v(kick)))
bk8 0 xdet.op i = (abs(kick_node(v(kick)) - 8) < 0.5) * kick_charge(v(kick)) * pulse(time - kick_time(v(kick)))
bk9 0 xdet.on i = (abs(kick_node(v(kick)) - 9) < 0.5) * kick_charge(v(kick)) * pulse(time - kick_time(v(kick)))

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
  tran 0.5p $&t_stop 0 $&t_max
  wrdata jitter_wave.txt all
end
if hold = 3
  * balance of the decision at each sample time, for each shift and kick
  echo run op0 on0 op1 on1 op2 on2 op3 on3 op4 on4 op5 on5 > jitter_kicks.txt
  let k = 0
  while k < kicks - 0.5
    alter vkick dc = k
    tran $&t_kick $&t_stop 0 $&t_kick
    let p0 = -9
    let n0 = -9
    let p1 = -9
    let n1 = -9
    let p2 = -9
    let n2 = -9
    let p3 = -9
    let n3 = -9
    let p4 = -9
    let n4 = -9
    let p5 = -9
    let n5 = -9
    meas tran p0 find v(xdet.op) at=$&t_s0
    meas tran n0 find v(xdet.on) at=$&t_s0
    meas tran p1 find v(xdet.op) at=$&t_s1
    meas tran n1 find v(xdet.on) at=$&t_s1
    meas tran p2 find v(xdet.op) at=$&t_s2
    meas tran n2 find v(xdet.on) at=$&t_s2
    meas tran p3 find v(xdet.op) at=$&t_s3
    meas tran n3 find v(xdet.on) at=$&t_s3
    meas tran p4 find v(xdet.op) at=$&t_s4
    meas tran n4 find v(xdet.on) at=$&t_s4
    meas tran p5 find v(xdet.op) at=$&t_s5
    meas tran n5 find v(xdet.on) at=$&t_s5
    if (p0 < -5) | (n0 < -5) | (p1 < -5) | (n1 < -5) | (p2 < -5) | (n2 < -5) | (p3 < -5) | (n3 < -5) | (p4 < -5) | (n4 < -5) | (p5 < -5) | (n5 < -5)
      echo jitter deck: a measure failed in run $&k
      quit 1
    end
    echo $&k $&p0 $&n0 $&p1 $&n1 $&p2 $&n2 $&p3 $&n3 $&p4 $&n4 $&p5 $&n5 >> jitter_kicks.txt
    destroy all
    let k = k + 1
  end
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
echo RESULT done 1
.endc
.end
