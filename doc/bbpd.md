# Bang-bang phase detector

The detector tells the loop on every reference cycle whether the divided clock rose after the reference (`dec` = 1) or before it (`dec` = 0). A StrongARM latch, clocked by the rising edge of ref, compares the buffered div edge with the buffered ref edge. A latch made of kit NOR gates holds the decision, and a kit flip-flop (sky130_fd_sc_hd__dfxtp_1) clocked through a kit inverter retimes it on the falling edge of ref. The logic reads `dec` on the next rising edge of ref.

| Port | Direction | Function |
|---|---|---|
| ref | in | buffered reference `ref_clk`, 100 MHz, from a kit clkbuf_4 |
| div | in | divided clock from `div32` through an identical kit clkbuf_4 |
| dec | out | 1 when div rose after ref, valid shortly after the falling edge of ref |
| vdd, vss | supply | 1.8 V, 0 V |

## Design

The comparator does not compare div with a fixed threshold. Each pin drives an identical pair of inverters, and the latch's input pair weighs the two resulting edges (ri and di) against each other while both rise. The outcome depends on which edge is earlier, not on where the latch's clock falls inside the edge, so the clock timing cancels to first order. The comparator clock is taken from the ref path's first stage, and an identical clock driver with a dummy load hangs on the div path's first stage, so both paths carry the same load. The div pin also carries a copy of the retiming clock inverter.

The threshold moves with the difference between the two pin edges, so both pins must be driven alike. In the loop each pin is driven by a kit clkbuf_4 whose only other load is a kit clkbuf_2 for the logic's clock pins (`doc/failures/bbpd-edge-rate.md`). A small device gated by the inverted reference holds the latch's tail node at ground between decisions, and inverters between the latch outputs and the NOR latch keep the stored state off the comparator's nodes (`doc/failures/bbpd-tail-memory.md`, `doc/failures/bbpd-latch-hysteresis.md`).

The sizes are set by mismatch (`doc/failures/bbpd-latch-mismatch.md`). A fast tail makes the latch weigh ri and di on the steep part of their edges, where a threshold error costs the fewest picoseconds. Then every device whose threshold moves the decision gets enough area. Each figure of sigma in the table is one device's share of the offset at tt, from a 20 mV gate offset in the schematic times the kit's sigma of threshold voltage.

| Device | Size (W/L, um) | Reason |
|---|---|---|
| first stage n, each path | 8/0.3 | sets the timing of the rising pin edge; sigma 0.22 ps |
| first stage p, each path | 2/0.15 | only restores rb, kept small for the load on the kit buffer |
| second stage p, each path | 12/0.3 | sigma 0.26 ps on the rb edge |
| second stage n, each path | 0.42/0.15 | turns off on the decision edge and adds no offset |
| clock driver and its copy | n 1/0.15, p 6/0.15 | drives the tail and four precharge gates |
| tail | 3/0.15 | fast evaluation, which halved the share of the pair and the latch |
| tail hold and its copy | 0.42/0.15 | removes memory of the last cycle |
| input pair | 4/0.5 | sigma 0.16 ps |
| latch n | 4/0.3 | sigma 0.27 ps (1.40 ps at 1/0.15) |
| latch p, precharge | 1/0.15 | under 0.1 ps each |

Both sides add alike, so the shares sum to about 0.65 ps of sigma at tt. The 20 samples at tt give 0.69 ps.

## Offset bench

`benches/bbpd.sp` is a plain ngspice deck. It drives the detector as the loop does. The reference comes through 50 ohm with 100 ps edges into a kit clkbuf_4, whose output `ref` also drives a kit clkbuf_2 loaded with 20 fF (a MIM capacitor, an estimate of the logic's clock pins). `div32` is clocked by a 3.2 GHz pulse source through 50 ohm with 30 ps edges and released by a kit buf_2. Its output drives a second kit clkbuf_4 with the same clkbuf_2 and 20 fF behind it. A kit inverter loads `dec`.

Each transient takes one decision from the operating point. The divider starts in reset with preset 0, so `div` rises on the first clock edge after release, about 1.8 ns into the run. The parameter `shift` moves the reference source, and so the ref edge at the pin. The deck measures the delay from the ref pin's 50 % crossing to the div pin's (positive when div lags). The decision is the sign of the latch outputs when the run stops, and the resolution time is the time from the ref pin's crossing until the latch outputs are half a supply apart. A run stops once the div pin is above 90 % of the supply and one latch output has fallen below 10 % (`stop when` in the deck), since nothing after the decision enters the figures (`doc/failures/cpu-bbpd-early-stop.md`).

A control loop finds the change of decision with `alterparam` and `reset`:

1. Run 0 at zero shift gives the pin delay, which mismatch moves by tens of picoseconds from sample to sample, and the pin rise times.
2. Run 1 is placed at a delay of -0.25 ps (`start`), near the mean offset of the samples at every corner.
3. The search steps out on the side that the decision points to, by 0.96 ps (`first_step`) and then doubling the step, until the decision changes. A step beyond ±4 ps (`span`) is held at the span's end.
4. It halves the bracket until it is under 0.25 ps (`resolution`) wide. The offset is its middle.

An offset within 0.96 ps of the start takes 5 runs, as most samples do, and one within 1.92 ps takes 6. The earlier search halved a bracket of ±4 ps from the middle and took 6 or 7 runs, each 1.5 ns past the div edge. At tt the 20 samples now need 121 thousand time points against 235 thousand, and every sample's offset moved by at most 0.16 ps, under the resolution. An offset beyond ±4 ps reads as the span's end, and the post script fails it. Each run appends its delay, decision and resolution time to `bbpd_search.txt`, and run 0 also writes the 10 to 90 % rise times of both pins to `bbpd_edges.txt`. The deck stops with an error if a measure fails, and never reads a stale one. It prints the time points of all its runs as `time_points`, and each run's analysis time, which the post script sums as `cpu_s`; a run without its time fails the post script.

| Parameter | Default | Meaning |
|---|---|---|
| span | 4p | the search's reach on either side of zero, at the pins |
| resolution | 0.25p | bracket width at which the search stops |
| start, first_step | -0.25p, 0.96p | delay of run 1, and the first step out from it |
| t_max | 4p | maximum time step |
| t_stop | 5n | longest run, if the latch never decides |
| ref_delay, release | 1.5n, 0.25n | reference source delay at zero shift, and the divider's release |
| clk_period, clk_edge | 312.5p, 30p | divider clock |

The divider's release stays at 0.25 ns. Releasing it one clock period sooner would cut each run by about 15 %, but it moved the offset at ss by 0.25 ps (`doc/failures/cpu-bbpd-release.md`).

`benches/bbpd.py --post` reads the file and prints these figures. It fails if the file is missing, unfinished or garbled, or if the decisions do not change sign once within the span.

| Figure | Meaning |
|---|---|
| offset_ps | magnitude of the delay at which the decision changes, the midpoint of the last bracket |
| offset_signed_ps | the same, signed (positive when div must lag for a 50/50 decision) |
| tau_ps | resolution time constant, a fit of resolution time against the log of the distance from the change of decision, within 2 ps; the change is taken at the point of the last bracket that fits best, because with few runs near the middle the midpoint alone left tau from 49 to 115 ps over the tt samples |
| window_log10_ps | log10 of the input range, in ps, still unresolved at the retiming edge 5 ns after ref, extrapolated with tau |
| resolve_max_ps | the longest resolution time of the search |
| runs | transients in the search |
| time_points | time points of all the runs, printed by the deck |

You can run the deck by hand at tt without mismatch from any empty folder, with `ngspice -b /work/main/benches/bbpd.sp` and then `python3 /work/main/benches/bbpd.py --post --dir .`. The command `python3 benches/bbpd.py --corner ss` runs it with a corner's models, and `--seed N` adds one mismatch sample. Other scripts call `offset_and_window(setting)` through `bbpll.spice.load_bench("bbpd")`. It runs the deck without mismatch in the folder of `setting` and returns the signed offset, the window and tau, in ps. The command line also prints the pin rise times and the CPU time.

Under sign-off the deck runs once for each fixed-seed sample. The bench entry is:

```toml
[[bench]]
name = "bbpd"
deck = "benches/bbpd.sp"
post = "python3 benches/bbpd.py --post"
cell = ["div32", "bbpd"]
minutes = 15
```

## Results

Every figure comes from the schematic. The mismatch figures come from `signoff sim signoff/pll.toml bbpd --corner tt -j 2` and `--corner ss,ff -j 2`, which draw the 20 fixed seeds of the row at every corner and judge `offset_ps` against 3 ps in each, run on 23 December 2026 on a machine shared with other runs (load 5 to 7 on 8 cores). The mean and sigma are of the signed offset. CPU is the user and system time of the whole sign-off command (tt) or the sum of the runs' analysis times that the post script prints (ss, ff; the command took 960 s for both), both inflated by that load.

| Corner | Worst offset (ps) | Mean (ps) | Sigma (ps) | Signed range (ps) | Slowest resolution (ps) | Widest window (log10 ps) | Runs a sample | Time points, 20 samples | CPU, 20 samples (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.11 (sample 8) | -0.12 | 0.60 | -1.11 to +0.84 | 676 | -39.0 | 5 to 6 | 109665 | 373, whole command |
| ss, 1.71 V, 125 C | 1.81 (sample 8) | -0.22 | 0.86 | -1.81 to +1.07 | 799 | -30.5 | 5 to 6 | 117303 | 344, analysis |
| ff, 1.89 V, -40 C | 0.84 (sample 19) | -0.02 | 0.46 | -0.70 to +0.84 | 452 | -50.7 | 5 to 7 | 107171 | 401, analysis |

The row is met at every corner, with at least 1.1 ps to spare. Mismatch is drawn in every device of the bench, `div32` and the kit buffers included, but the delay is measured at the detector's pins, so only their edge shapes enter the offset.

The nominal figures come from `python3 benches/bbpd.py --corner CORNER`, without mismatch, run the same day.

| Corner | Offset (ps) | Tau (ps) | Window (log10 ps) | Slowest resolution (ps) | Pin rise, 10 to 90 % (ps) | Runs | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | -0.16 | 50 | -40.2 | 454 | 130 | 5 | 16.5 |
| ss | -0.17 | 62 | -31.2 | 657 | 163 | 5 | 17.7 |
| ff | -0.03 | 39 | -52.7 | 380 | 115 | 6 | 22.8 |

Every decision is resolved within 0.9 ns of the ref edge, against the 5 ns before the retiming edge. The ref and div pins rise alike to within 0.4 ps, so the two kit buffers see equal loads.

The first cut gave a worst offset of 5.03 ps at tt with the same bench and seeds (sigma 1.98 ps). The attempts are listed in `doc/failures/bbpd-latch-mismatch.md`.

### Time step

The deck runs at a 4 ps maximum step. On the four worst samples of the clean-clone sign-off run of commit 02d0d73 (ss 8, ss 16, ff 2, tt 8), 4 ps gave every decision of the 2 ps runs, with delays within 0.05 ps, in about 35 % less CPU; 6 ps moved a bracket. Over all 60 samples, each offset at 4 ps lies within 0.21 ps of the one at 2 ps in that sign-off run, under the 0.25 ps resolution, and the worst moved from 1.09, 1.81 and 0.84 ps to 1.11, 1.81 and 0.84 ps at tt, ss and ff. Earlier, at tt without mismatch, 1 ps gave -0.152 ps against -0.151 ps at 2 ps, and on the first cut 2, 1 and 0.5 ps put the change of decision within brackets that agree to 0.01 ps.

Each run starts again from `reset` after `alterparam`, which costs about a fifth of a sample's CPU. Moving the reference edge with `alter` on the pulse source instead takes effect only once in ngspice 45: later alters leave the source where the first put it.

## Latency bench

`benches/bbpd_latency.sp` is a plain ngspice deck that counts the reference cycles between a decision and the logic edge that takes it. The reference comes through 50 ohm with 100 ps edges into the kit clkbuf_4, whose output also drives the logic's clkbuf_2 with 20 fF, as in the offset bench. The divided clock is a steady 100 MHz source with the same impedance and edges, through the loop's clkbuf_4 and clkbuf_2, so both pins rise together at zero shift. The reference's rising edges are moved 20 ps early or late (`lead`) in a fixed pattern of 12 cycles, 1 0 1 0 0 1 1 0 0 1 0 1, where 1 puts ref early so that div lags. The deck measures the pin delay of every cycle and reads `dec` where the logic's clock `ref_logic` crosses half the supply. It runs one transient of 113 ns at a 10 ps maximum step, which gave the pin delays within 0.1 ps of a 4 ps run at tt for under half the CPU.

The script reads the file that the deck writes (`python3 benches/bbpd.py --latency`, and `bbpd.latency` in the model bench). Each cycle's expected decision is the sign of its pin delay. Every latency from 0 to 3 is tried on the reads of the last nine cycles, and exactly one must match all nine. Any other latency, or the right one with its sign swapped, disagrees with at least three reads of this pattern. A pin delay within 5 ps of zero, a `dec` level between 10 and 90 % of the supply at a logic edge, or edges out of order fail the bench. The result is printed as `latency_cycles`, the number of logic edges from the reference edge that decided to the first logic edge that reads the decision.

The figures below come from the schematic, with `python3 benches/bbpd.py --latency --corner CORNER`, without mismatch, run on 23 December 2026 on a shared machine. CPU is that of the ngspice run without the fault. The pin delays read 19.9 to 20.2 ps on either side at every corner. The faulted column is the same command on a copy with the retiming flop clocked on ref instead of refb, the planted fault of the sign-off.

| Corner | latency_cycles | latency_cycles, flop on ref | CPU (s) |
|---|---|---|---|
| tt | 1 | 2 | 7.4 |
| ss | 1 | 2 | 8.6 |
| ff | 1 | 2 | 9.8 |

The decisions follow the pattern from the first cycle, so a decision shows no memory of the previous one of the other sign at 20 ps. In the faulted run at ff, `dec` moves 35 ps after the logic's clock pin crosses half the supply, so that fault's second cycle rests on the logic's hold margin there.

## Open items

- Every decision of the offset bench starts from the operating point, so that bench does not test for memory of the previous decision. The first cut, with the same tail hold and latch inverters, showed no hysteresis when each decision followed one of the other sign, and the latency bench takes 12 decisions in a row at 20 ps.
- The metastability window is extrapolated from resolution times of 0.2 to 0.9 ns to the 5 ns available, and the retiming flop's own setup is not included.
- The slower pin edges raise the reference buffer's share of random jitter, which is not yet estimated.
- The kit cells carry no junction areas, and no wire loads are estimated.
- The 20 fF of logic clock pins on each clkbuf_2 is an estimate until the logic's flow gives its load.
