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
* where the search starts, near the offset of the samples, and its first step out
.param start=-0.25p
.param first_step=0.96p
* ref source shift, set by the search
.param shift=0
.param ref_delay=1.5n
* divider clock and release
.param clk_period=312.5p
.param clk_edge=30p
.param release=0.25n
* longest run; each run stops once the latch has decided
.param t_stop=5n
* 4 ps gave the decisions of 2 ps on the four worst samples of a sign-off run, at about 35 % less CPU
.param t_max=4p
.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}
.csparam span={span}
.csparam resolution={resolution}
.csparam t_stop={t_stop}
.csparam t_max={t_max}
.csparam start={start}
.csparam first_step={first_step}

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

* preset 0: div rises on the seventh clk edge after release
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

* Each run takes one decision from the operating point, divider in reset,
* and stops once a latch output has fallen after the div edge. Run 0 finds the pin delay at zero
* shift. The later runs start at the delay start, step out from it by
* first_step, doubling the step, until the decision changes, and then halve
* the bracket about the change until it is under the resolution.
echo delay_s decision resolve_s > bbpd_search.txt
let have_lo = 0
let have_hi = 0
let lo = 0
let hi = 0
let reach = first_step
let target = start
let shift_now = 0
let delay_at_zero = 0
let step = 0
let points = 0
while step < 40
  if step > 0
    let shift_now = delay_at_zero - target
    alterparam shift = $&shift_now
    reset
  end
  * decided once one output is low and the other still high; near the offset both can fall at first
  stop when v(xdut.op) < $&low when v(xdut.on) > $&high when v(div) > $&high
  stop when v(xdut.on) < $&low when v(xdut.op) > $&high when v(div) > $&high
  tran 1p $&t_stop 0 $&t_max
  * this run's analysis CPU, summed by bbpd.py
  rusage time
  delete all
  let points = points + length(time)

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
    let delay_at_zero = delay
  end

  * next delay: out from the start until the decision changes, then halves
  if step > 0
    if decision
      if (have_hi = 0) | (delay < hi)
        let hi = delay
      end
      let have_hi = 1
    else
      if (have_lo = 0) | (delay > lo)
        let lo = delay
      end
      let have_lo = 1
    end
    if have_lo & have_hi
      if hi - lo < resolution
        break
      end
      let target = (lo + hi) / 2
    else
      * An offset beyond the span reads as the span's end, and the post script fails it.
      if have_lo
        if lo > span - resolution
          break
        end
        let target = start + reach
        if target > span
          let target = span
        end
      else
        if hi < resolution - span
          break
        end
        let target = start - reach
        if target < -span
          let target = -span
        end
      end
      let reach = 2 * reach
    end
  end
  let step = step + 1
end
echo done >> bbpd_search.txt
echo time_points = $&points
.endc
.end
