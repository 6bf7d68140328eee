Bang-bang detector offset

* Models and cells for a run by hand at tt; signoff supplies its own.
* Run by hand from the run folder: ngspice -b /path/to/benches/bbpd.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/div32.sp
.include ../circuits/bbpd.sp

.param vdd=1.8
* search span at the pins and its end, seconds
.param span=4p
.param resolution=0.25p
* ref source shift, set by the search
.param shift=0
.param ref_delay=1.5n
* divider clock and release
.param clk_period=312.5p
.param clk_edge=30p
.param release=0.25n
* first run, and the time each later run goes on after the div edge
.param t_stop=3.5n
.param t_after=1.5n
.param t_max=2p
.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}
.csparam span={span}
.csparam resolution={resolution}
.csparam t_stop={t_stop}
.csparam t_max={t_max}
.csparam t_after={t_after}

vdd vdd 0 {vdd}

* reference: 50 ohm, 100 ps edges, refbuf and the logic's clock buffer
vref ref_src 0 pulse(0 {vdd} {ref_delay+shift} 100p 100p 4.9n 10n)
rref ref_src ref_in 50
xrefbuf ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xreflogic ref 0 0 vdd vdd ref_logic sky130_fd_sc_hd__clkbuf_2
* logic clock pins, about 20 fF (estimate)
xrefpins ref_logic 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* divider clock: 50 ohm, edges like the cml2cmos output
vclk clk_src 0 pulse(0 {vdd} 0 {clk_edge} {clk_edge} {clk_period/2-clk_edge} {clk_period})
rclk clk_src clk 50

* divider release through the loop's reset buffer
vrst rst_src 0 pwl(0 0 {release} 0 {release+100p} {vdd})
rrst rst_src rst_in 50
xrstbuf rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* preset 0: div rises on the first clk edge after release
xdiv clk rst_n 0 0 0 0 0 div_raw vdd 0 div32
xdivbuf div_raw 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_4
xdivlogic div 0 0 vdd vdd div_logic sky130_fd_sc_hd__clkbuf_2
xdivpins div_logic 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

xdut ref div dec vdd 0 bbpd
* logic input on dec
xdecload dec 0 0 vdd vdd dec_logic sky130_fd_sc_hd__inv_1

* KLU solves this deck about 7 % faster than Sparse
.options klu

.control
set num_threads=1
option method=trap
save v(ref) v(div) v(xdut.op) v(xdut.on)

* Each run takes one decision from the operating point, divider in reset.
* Run 0 finds the pin delay at zero shift and where to stop, and every
* later run halves the bracket about the change of decision.
echo delay_s decision resolve_s > bbpd_search.txt
let lo = -span
let hi = span
let shift_now = 0
let delay_at_zero = 0
let t_end = t_stop
let step = 0
while step < 40
  if step > 0
    let shift_now = delay_at_zero - (lo + hi) / 2
    alterparam shift = $&shift_now
    reset
  end
  tran 1p $&t_end 0 $&t_max

  * pin edges, resolution and decision
  let ref_edge = -1
  let div_edge = -1
  let resolved = -1
  meas tran ref_edge when v(ref)=$&half rise=1
  meas tran div_edge when v(div)=$&half rise=1
  let split = abs(v(xdut.op) - v(xdut.on))
  meas tran resolved when split=$&half rise=1
  if (ref_edge < 0) | (div_edge < 0) | (resolved < 0)
    echo bbpd deck: a measure failed at step $&step
    quit 1
  end
  let delay = div_edge - ref_edge
  let resolve = resolved - ref_edge
  let balance = v(xdut.op) - v(xdut.on)
  let decision = 0
  if balance[length(balance) - 1] > 0
    let decision = 1
  end
  echo $&delay $&decision $&resolve >> bbpd_search.txt

  * pin edges, 10 to 90 %, once
  if step = 0
    let ref_rise = -1
    let div_rise = -1
    meas tran ref_rise trig v(ref) val=$&low rise=1 targ v(ref) val=$&high rise=1
    meas tran div_rise trig v(div) val=$&low rise=1 targ v(div) val=$&high rise=1
    if (ref_rise < 0) | (div_rise < 0)
      echo bbpd deck: a pin edge measure failed
      quit 1
    end
    echo ref_rise_s div_rise_s > bbpd_edges.txt
    echo $&ref_rise $&div_rise >> bbpd_edges.txt
  end

  * halve the bracket
  if step = 0
    let delay_at_zero = delay
    let t_end = div_edge + t_after
  else
    if decision
      let hi = delay
    else
      let lo = delay
    end
  end
  if hi - lo < resolution
    break
  end
  let step = step + 1
end
echo done >> bbpd_search.txt
.endc
.end
