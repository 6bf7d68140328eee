Reference buffer jitter

* Models and cells for a run by hand at tt; benches/jitter_sources.py supplies the corner's own.
* jitter_hold.inc comes from benches/jitter_sources.py: with hold=0 it holds
* nothing, with hold=1 or 2 it holds every node at its voltage at one instant
* of the edge (vpoint picks the instant) and defines the weighted output.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/bbpd.sp
.include jitter_hold.inc

.param vdd=1.8
* 0 edge transient, 1 held operating points, 2 held noise, 3 charge kicks
.param hold=0 points=1 kicks=1
.param held={(hold > 0.5) * (hold < 2.5)}
.param t_stop=0.9n t_max=0.5p fnoise=1e6
.csparam hold={hold} points={points} kicks={kicks} t_stop={t_stop} t_max={t_max} fnoise={fnoise} ref_high={0.9*vdd}

vdd vdd 0 {vdd}
vpoint point 0 dc 0
* kick run, whose kick sources jitter_hold.inc defines
vkick kick 0 dc -1

* reference: 50 ohm, 100 ps edge; the generator's own noise is not the buffer's, so its resistor is quiet
* a B source, so that the held runs can set it to the instant's voltage
bref ref_src 0 v = held > 0.5 ? held_ref_src(v(point)) : vdd * pwl(time, 0, 0, 0.3n, 0, 0.4n, 1, 1, 1)
rref ref_src ref_in 50 noisy=0
xrefbuf ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4

* loads of the loop: the logic's clock buffer and pins, and the detector
xreflogic ref 0 0 vdd vdd ref_logic sky130_fd_sc_hd__clkbuf_2
xrefpins ref_logic 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xdet ref 0 dec vdd 0 bbpd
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
  * end the run once ref's edge is through
  stop when v(ref) > $&ref_high
  tran 0.5p $&t_stop 0 $&t_max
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
  * output edges of each kick run, run 0 without kicks
  set appendwrite
  stop when v(ref) > $&ref_high
  let k = 0
  while k < kicks - 0.5
    alter vkick dc = k
    tran 0.5p $&t_stop 0 $&t_max
    wrdata jitter_kicks.txt v(ref)
    destroy all
    let k = k + 1
  end
end
echo RESULT done 1
.endc
.end
