Bang-bang detector latency

* Models and cells for a run by hand at tt; signoff supplies its own.
* Run by hand from the run folder: ngspice -b /path/to/benches/bbpd_latency.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/bbpd.sp

.param vdd=1.8
.param period=10n
.param ref_delay=2n
.param edge=100p
* ref edge lead at the pins; s = 1 puts ref early, so div lags and dec should be 1
.param lead=20p
.param s1=1 s2=0 s3=1 s4=0 s5=0 s6=1 s7=1 s8=0 s9=0 s10=1 s11=0 s12=1
* 10 ps reads the pin delays within 0.1 ps of a 4 ps run at under half the CPU
.param t_max=10p
.param t_stop={ref_delay+11*period+1n}
.csparam half={vdd/2}
.csparam t_stop={t_stop}
.csparam t_max={t_max}

* rising edge of each reference cycle
.param e1={ref_delay+0*period-(2*s1-1)*lead}
.param e2={ref_delay+1*period-(2*s2-1)*lead}
.param e3={ref_delay+2*period-(2*s3-1)*lead}
.param e4={ref_delay+3*period-(2*s4-1)*lead}
.param e5={ref_delay+4*period-(2*s5-1)*lead}
.param e6={ref_delay+5*period-(2*s6-1)*lead}
.param e7={ref_delay+6*period-(2*s7-1)*lead}
.param e8={ref_delay+7*period-(2*s8-1)*lead}
.param e9={ref_delay+8*period-(2*s9-1)*lead}
.param e10={ref_delay+9*period-(2*s10-1)*lead}
.param e11={ref_delay+10*period-(2*s11-1)*lead}
.param e12={ref_delay+11*period-(2*s12-1)*lead}
.param h={period/2}

vdd vdd 0 {vdd}

* reference: 50 ohm, 100 ps edges, refbuf and the logic's clock buffer
vref ref_src 0 pwl(0 0
+ {e1} 0 {e1+edge} {vdd} {e1+h} {vdd} {e1+h+edge} 0
+ {e2} 0 {e2+edge} {vdd} {e2+h} {vdd} {e2+h+edge} 0
+ {e3} 0 {e3+edge} {vdd} {e3+h} {vdd} {e3+h+edge} 0
+ {e4} 0 {e4+edge} {vdd} {e4+h} {vdd} {e4+h+edge} 0
+ {e5} 0 {e5+edge} {vdd} {e5+h} {vdd} {e5+h+edge} 0
+ {e6} 0 {e6+edge} {vdd} {e6+h} {vdd} {e6+h+edge} 0
+ {e7} 0 {e7+edge} {vdd} {e7+h} {vdd} {e7+h+edge} 0
+ {e8} 0 {e8+edge} {vdd} {e8+h} {vdd} {e8+h+edge} 0
+ {e9} 0 {e9+edge} {vdd} {e9+h} {vdd} {e9+h+edge} 0
+ {e10} 0 {e10+edge} {vdd} {e10+h} {vdd} {e10+h+edge} 0
+ {e11} 0 {e11+edge} {vdd} {e11+h} {vdd} {e11+h+edge} 0
+ {e12} 0 {e12+edge} {vdd} {e12+h} {vdd} {e12+h+edge} 0)
rref ref_src ref_in 50
xrefbuf ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xreflogic ref 0 0 vdd vdd ref_logic sky130_fd_sc_hd__clkbuf_2
* logic clock pins, about 20 fF (estimate)
xrefpins ref_logic 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* divided clock: a steady 100 MHz source of the reference's impedance and edges, buffered as in the loop
vdiv div_src 0 pulse(0 {vdd} {ref_delay} {edge} {edge} {h-edge} {period})
rdiv div_src div_in 50
xdivbuf div_in 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_4
xdivlogic div 0 0 vdd vdd div_logic sky130_fd_sc_hd__clkbuf_2
xdivpins div_logic 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

xdut ref div dec vdd 0 bbpd
* logic input on dec
xdecload dec 0 0 vdd vdd dec_logic sky130_fd_sc_hd__inv_1

.options klu

.control
set num_threads=1
option method=trap
save v(ref) v(div) v(ref_logic) v(dec)
tran 1p $&t_stop 0 $&t_max
rusage time

* pin edges of each cycle and dec where the logic's clock rises
echo ref_edge_s delay_s logic_edge_s dec_fraction > bbpd_latency.txt
let cycles = 12
let k = 1
while k <= cycles
  let ref_edge = -1
  let div_edge = -1
  let logic_edge = -1
  let dec_at = -1
  meas tran ref_edge when v(ref)=$&half rise=$&k
  meas tran div_edge when v(div)=$&half rise=$&k
  meas tran logic_edge when v(ref_logic)=$&half rise=$&k
  if (ref_edge < 0) | (div_edge < 0) | (logic_edge < 0)
    echo bbpd latency deck: an edge measure failed in cycle $&k
    quit 1
  end
  meas tran dec_at find v(dec) at=$&logic_edge
  if dec_at < -0.5
    echo bbpd latency deck: dec not read in cycle $&k
    quit 1
  end
  * take the delay here, since echo keeps six digits of each edge time
  let delay = div_edge - ref_edge
  let fraction = dec_at / $&half / 2
  echo $&ref_edge $&delay $&logic_edge $&fraction >> bbpd_latency.txt
  let k = k + 1
end
echo done >> bbpd_latency.txt
let points = length(time)
echo time_points = $&points
.endc
.end
