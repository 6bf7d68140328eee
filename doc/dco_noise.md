# DCO start-up gain and phase noise

The `dco_noise` bench measures three things on the schematic of the LC oscillator: the small-signal loop gain at start-up, the phase noise at 1 MHz by source, and the pushing (frequency against tail current and supply). It runs the real oscillator: `dco_core` with its tail fed by `bias`, the coil, the banks driven by `bank_drivers` from sources on their active-low inputs, and both `cml2cmos` buffers, one into a kit clkbuf_8 and 50 fF, the other into the clock input of `div32`. Every figure below comes from the schematic, and every phase noise figure is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in a transient.

## Running the bench

| Command | Runs |
|---|---|
| `python3 benches/dco_noise.py --corner tt` | the whole bench at one corner, run folders under build/runs/noise/CORNER |
| `python3 benches/dco_noise.py --corner tt --step-ps 2 --push-step-ps 2` | the same with every transient at a 2 ps maximum step, for a comparison |
| `signoff sim signoff/pll.toml dco_noise --corner tt` | the same, as sign-off runs it |
| `python3 tools/plot_dco_noise.py build/runs/noise/tt/dco_noise/summary.json` | the plot of noise by source, from a run's summary |

The bench writes a copy of `benches/dco_noise.sp` or `benches/dco_noise_bias.sp` into a run folder beside `dco_noise_setup.inc`, which holds the corner header, the cells and the kick sources. You can run any copy by hand with `ngspice -b` in its folder and change its `.param` line. The bench runs 8 decks with a transient or an AC sweep and one `.noise` deck that holds all 16 bias points, about 87 ns of transient in all: the run with kicks (76 ns) and the 2.2 ns nominal run at a 2.5 ps maximum step, and the four 2.2 ns pushing runs at 4 ps. Most of its CPU goes to the run with kicks.

## Start-up gain

The deck runs with `smallsignal=1`: an operating point and an AC sweep from 2.5 to 4 GHz of the tank's differential impedance, driven by a 1 A AC current between `tankn` and `tankp`. With the pair in place the differential conductance at the resonance, where the susceptance crosses zero, is (G - gm)/2, where G is every loss a side: the coil, the coarse switches that are on, the off units through their bias path, the fine bank, the fixed capacitor, both buffer inputs and the pair's own gds. The pair's gm comes from the operating point, so the gain is gm/G. The codes are coarse 0 and 31 at fine 128, and `startup_gain` is the lower of the two.

| Corner | Coarse 0: gain | Coarse 0: G a side (mS) | Coarse 31: gain | Coarse 31: G a side (mS) | Pair gm (mS) | Tail (mA) |
|---|---|---|---|---|---|---|
| tt | 4.53 | 4.68 | 3.69 | 5.73 | 21.18 | 4.00 |
| ss | 3.50 | 4.44 | 2.59 | 5.99 | 15.54 | 3.27 |
| ff | 5.12 | 5.23 | 4.51 | 5.94 | 26.76 | 4.88 |

These come from `signoff sim build/noise/pll.toml dco_noise --corner CORNER` (a scratch copy of `signoff/pll.toml` with the bench entry added), on the circuits with the 2.5 nH coil. The present circuits are in the results below. The small-signal resonance lies at 3.36 to 3.38 GHz at coarse 0 and 2.93 to 3.04 GHz at coarse 31. The loss at coarse 31 is higher because the coil's parallel resistance falls with frequency and every coarse switch is on. The row's limit is 2, and ss at coarse 31 is the tightest case.

## Phase noise method

The phase noise follows the impulse sensitivity function method (V. Orhan, *Design of a 2.4 GHz Low Power LC VCO in UMC 0.18 µm Technology*, section 3.3.2, after Hajimiri and Lee).

1. A nominal run without kicks, 2.2 ns long like the pushing runs, gives the settled frequency and its last rising zero crossing of `tankp - tankn`, from which the kicks are placed.
2. One transient of about 76 ns puts 32 charge kicks of 5 fC (5 ps triangles, 2.5 ps up and 2.5 ps down, about 0.5% of the tank's peak charge) into `tankp`, `ct`, `tankn` and `ct` in turn, about 2.2 ns apart from 6 ns on, when the amplitude has settled: 8 into each tank node and 16 into the tail node `ct`. The k-th of the 32 kicks falls k/32 of a settled period after a whole number of periods from that crossing, so each node's kicks spread evenly over the cycle, and each kick's place is then measured from the run's own crossings. The kick edges sit on the 2.5 ps step grid, so every step of the run is 2.5 ps.
3. The phase step of each kick is read from the zero crossings. One fit covers the crossings of the 1.2 ns before the kick and those from 1 ns after it to the next kick, with a shared quadratic term for the tank's slow drift and one step term. A Fourier series through each node's steps gives that node's ISF in rad/C: 7 terms (to the third harmonic) through the 8 steps of each tank node, and 13 terms (to the sixth) through the 16 of `ct`.
4. At 16 bias points of the last whole cycle that starts 0.75 ns before the first kick, `benches/dco_noise_bias.sp` holds `tankp`, `tankn` and `ct` at their voltages of that instant and runs `.noise` with the Sparse solver. Its output is the ISF-weighted sum of the currents of the three held nodes, and of the coil on its own held ports, so each device's contribution is already weighted by the ISF of the node it drives, with the correct signs where it drives more than one. One ngspice run reads the netlist once and sets each point's held voltages and weights with `alter` before its two `.noise` analyses, which saves the netlist and most operating points of 15 runs.
5. The white part of each device is the mean over the cycle of its weighted density at the carrier. Its flicker part (the `1overf` generator at 1 MHz) is taken with the sign of the ISF of its node (`ct` for the tail and the bias block, its own drain for each pair device), averaged over the cycle and then squared, because only the dc part of the weighted flicker reaches the phase at low offsets. Other devices take the magnitude, which bounds their part from above. Devices are independent and add in power. L(Δf) is the sum divided by 2(2πΔf)².

The kick counts follow the ISF's shape. In the run with 16 kicks at every node (tt, `signoff sim signoff/pll.toml dco_noise --corner tt` on the circuits of commit e7417aa), the tank nodes' harmonics above the third held about 2% of their first or less (0.08 to 0.11, 0.07 to 0.10 and 0.02·10^11 rad/C for the fourth to the sixth, against 4.9 to 5.1·10^11 for the first), while the tail node's held 0.29·10^11 rad/C at the sixth, 8% of its peak. Refitting that run's tank steps from every other kick to the third harmonic moved the ISF by at most 3.7% of its peak at the bias points. A tail kick that follows a tail kick reads the slow settling of the first in its window: with kicks in the order tankp, tankn, ct, ct the tail steps fell up to 6% of the peak off the 48-kick ISF, in a pattern that alternated from kick to kick. In the order tankp, ct, tankn, ct every tank kick follows a tail kick and every tail kick a tank kick, as in the 48-kick run. The tail node's fit still leaves 1.3·10^10 rad/C rms (about 4% of its peak) against 0.05·10^10 with 48 kicks, since each tail kick now follows a tank kick at another place of the cycle, and its dc part moved by 0.4%.

The dc part of the ISF is about -1.6·10^11 rad/C at ss and -2.2 to -2.6·10^11 rad/C at tt and ff, equal at all three nodes to within 2%. Charge of any kind moves the common mode, and the fixed MOS capacitor, which depletes in every trough, turns that into frequency. This is what upconverts the tail's low-frequency noise. For a tail current that changes slowly the frequency follows it as in the pushing runs, which move 25 to 35% more than the dc part of the ISF predicts, because the kicks are read within about 2 ns and miss slower settling. The bench therefore also prints `pn_1mhz_push_dbc`, the total with the tail and bias flicker scaled to the measured pushing.

## Phase noise results

| Source | tt (dBc/Hz) | ss (dBc/Hz) | ff (dBc/Hz) |
|---|---|---|---|
| Pair, white and flicker | -120.7 | -119.2 | -121.0 |
| Tail device, white and flicker | -124.1 | -126.8 | -122.6 |
| Bias block and tail-gate filter, flicker | -120.7 | -126.8 | -116.0 |
| Coil loss | -127.0 | -125.5 | -128.1 |
| Banks and their drivers | -137.1 | -135.6 | -138.5 |
| Buffers and their loads | -153.0 | -151.9 | -155.1 |
| Total at 1 MHz, `pn_1mhz_dbc` | -116.3 | -117.2 | -114.0 |
| Total with flicker scaled to pushing, `pn_1mhz_push_dbc` | -115.2 | -116.9 | -112.2 |
| Flicker corner (MHz) | 0.87 | 0.49 | 1.37 |
| Carrier (GHz), coarse 16, fine 128 | 3.247 | 3.214 | 3.230 |
| CPU of the whole bench (s) | 550 | 596 | 552 |

The figures are estimates from the schematic, from `signoff sim build/noise/pll.toml dco_noise --corner CORNER` run between 16:26 and 16:55 on the tree with the 1 MΩ, 20 pF tail-gate filter in `dco_core`, the lvt fine bank and the 2.5 nH coil, with the earlier method (48 kicks, 10 ns pushing runs). The limit is -105 dBc/Hz, and the leanest corner is ff, where the bias block's flicker (-116.0 dBc/Hz) lies 2 dB above all the other sources together. The white parts together give -117.8 to -119.1 dBc/Hz, near the -118 dBc/Hz that Leeson's formula gives for the plan. The flicker corner is where the low-frequency parts, each extrapolated with the slope of its `.noise` density between 100 kHz and 1 MHz, meet the white parts.

![Phase noise by source at tt](img/dco_noise_by_source.png)

The plot shows tt, drawn by `tools/plot_dco_noise.py` from that run's summary, with white parts falling as 1/f² and each flicker part with the slope of its `.noise` density between 100 kHz and 1 MHz. It starts at 100 kHz because that slope holds only near 1 MHz: below the tail-gate filter's corner the bias block's part turns back to 1/f³.

### Shorter method and present circuits

The bench now takes 8 kicks at each tank node and 16 at `ct` in one 76 ns run, and its pushing from 2.2 ns runs, where it took 16 kicks at each node in 111 ns and pushing from 10 ns runs. Both versions ran at tt on the circuits of commit e7417aa (2.5 nH coil), the earlier one under `signoff sim signoff/pll.toml dco_noise --corner tt` and the present one as `python3 benches/dco_noise.py --corner tt`. The total moved by 0.04 dB and no source by more than 0.22 dB.

| Figure at tt, commit e7417aa | 48 kicks, 10 ns pushing | 32 kicks, 2.2 ns pushing |
|---|---|---|
| `pn_1mhz_dbc` (dBc/Hz) | -116.34 | -116.38 |
| pair, tail, bias, coil (dBc/Hz) | -120.66, -124.11, -120.67, -127.02 | -120.76, -124.09, -120.64, -127.24 |
| flicker corner (MHz) | 0.870 | 0.878 |
| pushing, tail (MHz/mA) and supply (MHz/V) | -47.0, -114.6 | -46.8, -114.2 |
| transient time of the bench (ns) | 161 | 91 |

On the present circuits (commit 0eb621a: 2.25 nH coil, more fixed capacitance and clkinv_4 drivers on the fine lines) the bench gives the figures below (ss was not run) from `signoff sim build/cpu/pll_patience.toml dco_noise --corner CORNER -j 1`, where that file is `signoff/pll.toml` with `patience = 3`. The machine was shared with other runs at a load of about 7 on 8 cores, which roughly doubled every run's CPU against the clean-clone run of the README (the run with kicks took 12.3 CPU-s a nanosecond against 6.6 in the earlier version's run at 21:16 and about 3 in the clean-clone run), and the bench's 20-minute time-out would have stopped it.

| Figure | tt | ff |
|---|---|---|
| `startup_gain` (coarse 0, coarse 31) | 3.39 (4.07, 3.39) | 4.16 (4.67, 4.16) |
| `pn_1mhz_dbc` (dBc/Hz), estimate | -117.15 | -114.85 |
| pair, tail, bias, coil (dBc/Hz) | -121.25, -125.14, -121.58, -127.81 | -122.12, -123.56, -116.82, -128.93 |
| `pn_1mhz_push_dbc` (dBc/Hz) | -116.05 | -113.07 |
| pushing, tail (MHz/mA) and supply (MHz/V) | -42.3, -100.2 | -49.1, -108.9 |
| carrier, coarse 16, fine 128 (GHz) | 3.236 | 3.228 |
| CPU of the bench under that load (s) | 1352 | 963 |

### Wire estimates and the tail gate filter

The core then took the wire estimates of `doc/dco.md` (Wire estimates), 172 fixed fingers of 4 um, and the tail gate filter's capacitor with its gate on `vbpf` (`doc/failures/dco-filter-gate.md`), which raised the filter from 0.2 to about 16 pF. The table gives the bench at ss before and after that fix and at ff after it (`signoff sim signoff/pll.toml dco_noise --corner CORNER --out FOLDER`, schematic with the wire estimates, estimates of phase noise).

| Figure | ss, filter as before | ss, filter fixed | ff, filter fixed |
|---|---|---|---|
| `startup_gain` (coarse 0, coarse 31), at least 2 | 2.35 (3.04, 2.35) | 2.37 (3.07, 2.37) | 4.14 (4.62, 4.14) |
| `pn_1mhz_dbc` (dBc/Hz), at most -105 | -117.72 | -118.15 | -119.34 |
| Pair, tail, bias, coil (dBc/Hz) | -119.49, -128.65, -128.61, -125.67 | -119.57, -128.61, -140.84, -125.78 | -122.36, -124.39, -130.46, -129.12 |
| Flicker corner (kHz) | 457 | 192 | 501 |
| `pn_1mhz_push_dbc` (dBc/Hz) | -117.57 | -118.11 | -118.72 |
| Pushing, tail (MHz/mA) and supply (MHz/V) | -24.93, -66.15 | -25.12, -67.36 | -46.50, -104.59 |
| Carrier, coarse 16, fine 128 (GHz) | 3.156 | 3.155 | 3.195 |
| CPU of the bench (s) | 166 | 125 | 122 |

At ff the bias block's flicker, which had set the total there, fell from -116.8 to -130.5 dBc/Hz, and the pair now leads at every corner.

### Maximum step of 2 ps

Every transient of the bench was moved from a 1 ps to a 2 ps maximum step, which halves the steps of every DCO run. The trapezoidal rule lowers an LC tank's frequency by about (ωh)²/12, so the nominal run's settled frequency at tt moved from 3.23616 to 3.23584 GHz (-0.0099%). That shift is the same in every run, so it cancels in the pushing and in the phase steps. The kicks became 4 ps triangles on the 2 ps grid, where they were 3 ps pulses with 1 ps edges. Both carry 5 fC and are centred 2 ps after their start.

The table compares four runs at tt on the present circuits (schematic). The first is the bench of the clean-clone sign-off run of the README (1 ps, 3 ps pulses, a 6.4 ns nominal run and 16 `.noise` decks). The second and third are `python3 benches/dco_noise.py --corner tt --step-ps 1` and `--step-ps 2` of the bench with the triangles and the single `.noise` deck, but still with the 6.4 ns nominal run. The 1 ps run's bias points and pushing were run again from its own kick run after the table check had stopped it (failure note "Noise table refused for a rounded carrier"). The last is the 2 ps bench, `signoff sim signoff/pll.toml dco_noise --corner tt`. The ISF figures are the peak and dc part of the fitted series and the magnitudes of its harmonics, in 10^11 rad/C, and the phase noise figures are estimates.

| Figure at tt | 1 ps, sign-off run | 1 ps, triangles | 2 ps, triangles | 2 ps bench |
|---|---|---|---|---|
| `tankp` ISF: peak, dc, harmonics 1 to 3 | 6.60, -1.992, 4.43 0.68 0.45 | 6.60, -1.993, 4.43 0.68 0.44 | 6.62, -1.967, 4.43 0.66 0.46 | 6.59, -1.965, 4.42 0.67 0.46 |
| `tankn` ISF: peak, dc, harmonics 1 to 3 | 6.43, -2.066, 4.42 0.69 0.26 | 6.43, -2.061, 4.42 0.68 0.26 | 6.38, -2.039, 4.42 0.72 0.24 | 6.39, -2.047, 4.42 0.72 0.23 |
| `ct` ISF: peak, dc, harmonics 2, 4 and 6 | 2.98, -2.022, 0.78 0.12 0.17 | 2.97, -2.022, 0.77 0.12 0.17 | 3.03, -1.994, 0.79 0.12 0.19 | 3.05, -1.993, 0.79 0.12 0.20 |
| Largest ISF difference from the 1 ps run with triangles, `tankp`, `tankn`, `ct` (% of peak) | 0.13, 0.22, 0.54 | | 1.22, 1.37, 3.27 | 1.17, 1.41, 4.08 |
| `pn_1mhz_dbc` (dBc/Hz) | -117.145 | -117.145 | -117.233 | -117.236 |
| Pair, tail, bias, coil (dBc/Hz) | -121.25, -125.14, -121.58, -127.82 | -121.25, -125.14, -121.58, -127.82 | -121.33, -125.24, -121.70, -127.80 | -121.33, -125.24, -121.70, -127.81 |
| Flicker corner (kHz) | 852.9 | 852.7 | 848.8 | 848.8 |
| `pn_1mhz_push_dbc` (dBc/Hz) | -116.05 | -116.05 | -116.09 | -116.09 |
| Pushing, tail (MHz/mA) and supply (MHz/V) | -42.27, -100.25 | -42.27, -100.28 | -42.24, -100.24 | -42.24, -100.24 |
| CPU of the bench (s) | 939 | 790, the sum of its runs | 501 | 336 |

At 2 ps the fitted ISFs lie within 1.4% of their peak of the 1 ps ISFs at the tank nodes and within 4.1% at `ct`, their dc parts are 0.7 to 1.4% smaller, and the total is 0.09 dB lower. The triangles against the pulses at 1 ps change the ISF by at most 0.54% of its peak and the total by less than 0.001 dB, so a 4 ps kick is still short against the 309 ps cycle. The bench places its kicks from the 2.2 ns nominal run's last rising crossing, carried forward by whole settled periods, so they fall where they fell before, and its figures match the third column's. Kicks placed at an arbitrary phase moved the ISFs by several percent and the model bench's quick plan by 0.5 dB (failure note "Quick kick plan aliased by the kicks' places"). The zero crossings stay linearly interpolated: read with the cubic crossings of the frequency benches, that 2 ps tt run's ISFs move by at most 0.9% of their peak and their dc parts by 0.3%. The CPU figures come from a machine with 5 to 9 runs on 8 cores, like the sign-off run, so they scatter by about 20% from run to run.

The kick count, the spacing, the first kick and the pushing runs stay as they were. 32 kicks are the fewest that fit the third harmonic at each tank node and the sixth at `ct` with every tail kick after a tank kick. The four pushing runs are 2.2 ns long and cost about 55 CPU-s together. A first kick at 4 ns instead of 6 ns saved 2 ns but read the tank's settling into the first kicks (failure note "Kicks started before the tank had settled"). A shorter spacing would read the steps before they settle: in the sign-off run's waveform, fitting from 0.8 ns after each kick instead of 1.0 ns moved the steps by 2 to 4% of the peak, and windows cut to a 1.8 ns spacing moved them by 1.1% rms. A run with a nominal 1.8 ns spacing stopped, because the placement on whole periods left a kick fewer than four crossings after it.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `startup_gain` (at least 2) | 3.386 | 3.386 | 2.374 | 2.374 | 4.160 | 4.160 |
| `pn_1mhz_dbc` (at most -105 dBc/Hz), estimate | -117.145 | -117.236 | -117.284 | -117.325 | -114.853 | -114.965 |
| Pair, tail, bias, coil (dBc/Hz) | -121.25, -125.14, -121.58, -127.82 | -121.33, -125.24, -121.70, -127.81 | -119.18, -127.46, -127.26, -125.68 | -119.21, -127.58, -127.39, -125.66 | -122.10, -123.57, -116.82, -128.92 | -122.09, -123.70, -116.97, -128.92 |
| Flicker corner (kHz) | 852.9 | 848.8 | 499.4 | 494.2 | 1339.6 | 1330.3 |
| `pn_1mhz_push_dbc` (dBc/Hz) | -116.05 | -116.09 | -117.11 | -117.14 | -113.07 | -113.08 |
| Pushing, tail (MHz/mA) and supply (MHz/V) | -42.27, -100.25 | -42.24, -100.24 | -28.49, -73.84 | -28.48, -73.81 | -49.11, -108.97 | -49.07, -108.94 |
| CPU of the bench (s) | 939 | 336 | 855 | 388 | 909 | 356 |

"Before" is the bench of the clean-clone sign-off run of the README, and "after" is `signoff sim signoff/pll.toml dco_noise --corner CORNER` of the 2 ps bench, both on the schematic. Every row is met at every corner, and the phase noise moves by -0.04 to -0.11 dB. Against the sign-off run the fitted ISFs moved by at most 0.8% of their peak at the tank nodes and 2.1% at `ct` at ss, and by 1.9% and 4.5% at ff. The bench's CPU falls to 36 to 45% of the sign-off run's, under a load like that run's.

### Maximum step of 2.5 ps

The run with kicks and the nominal run that places its kicks use a 2.5 ps maximum step, with 5 ps kick triangles on the 2.5 ps grid, and the four pushing runs use 4 ps. The transients run on the KLU solver, while the AC sweep and `.noise` stay on Sparse, because KLU gives a wrong AC solution on this netlist (failure note "Start-up gain halved by the KLU solver"). Every operating point is found by source stepping at once (`gminsteps=0 noopiter`). At tt and ff the plain Newton iteration and then gmin stepping fail first, which took most of the `.noise` deck's CPU. At 4 held points of tt, source stepping gave the same noise by source within 0.003 dB, and at tt the bench and the quick plan give the same figures with and without `noopiter`. The kick count, spacing, first kick, fit windows, harmonics and bias points have not changed.

The step of the run with kicks was chosen from runs at tt on the header and cells of the clean-clone sign-off run (`python3 benches/dco_noise.py --corner tt --step-ps S`, schematic). The ISF's harmonics hardly move with the step, but its dc part shrinks much faster than trap's (ωh)²/12, and the flicker of the tail and the bias block scales with its square.

| Figure at tt | 2 ps, sign-off run | 2.5 ps | 3 ps | 4 ps |
|---|---|---|---|---|
| ISF dc part at `tankp`, `tankn`, `ct` (10^11 rad/C) | -1.966, -2.047, -1.993 | -1.929, -2.002, -1.960 | -1.873, -1.961, -1.910 | -1.711, -1.763, -1.754 |
| `pn_1mhz_dbc` (dBc/Hz), estimate | -117.24 | -117.30 | -117.44 | -117.87 |
| `pn_1mhz_push_dbc` (dBc/Hz), estimate | -116.09 | -116.10 | -116.14 | -116.26 |
| Pushing, tail (MHz/mA), at the step of the column | -42.24 | | | -42.16 |

At 4 ps the dc part falls by 13% and the total by 0.63 dB (failure note "ISF dc part lost at a 4 ps step"), and at 3 ps by 4 to 5% and 0.21 dB. At 2.5 ps it falls by 0.7 to 2.4% at every corner, and the total moves by 0.05 to 0.06 dB. Pushing, a difference of two settled frequencies, moves by 0.2% at 4 ps, so the pushing runs take that step. The nominal run keeps the step of the run with kicks, because its period places the kicks.

The table compares the clean-clone sign-off run of the README ("before", 2 ps) with `signoff sim signoff/pll.toml dco_noise --corner CORNER` of the present bench ("after"), both on the schematic. Phase noise figures are estimates. The largest ISF difference is that between the two fitted series over the cycle, in % of the sign-off run's peak.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `startup_gain` (at least 2) | 3.3864 | 3.3865 | 2.3738 | 2.3739 | 4.1601 | 4.1601 |
| `pn_1mhz_dbc` (at most -105 dBc/Hz) | -117.237 | -117.301 | -117.325 | -117.386 | -114.965 | -115.017 |
| Pair, tail, bias, coil (dBc/Hz) | -121.33, -125.24, -121.70, -127.81 | -121.32, -125.38, -121.85, -127.78 | -119.21, -127.58, -127.39, -125.66 | -119.25, -127.73, -127.55, -125.66 | -122.10, -123.70, -116.97, -128.92 | -122.07, -123.77, -117.06, -128.77 |
| Banks, buffers (dBc/Hz) | -138.94, -154.11 | -139.02, -154.14 | -136.64, -152.53 | -136.69, -152.56 | -140.65, -156.17 | -140.76, -156.19 |
| Flicker corner (kHz) | 848.9 | 838.8 | 494.2 | 488.3 | 1330.5 | 1323.5 |
| `pn_1mhz_push_dbc` (dBc/Hz) | -116.09 | -116.10 | -117.14 | -117.18 | -113.08 | -113.09 |
| Pushing, tail (MHz/mA) and supply (MHz/V) | -42.24, -100.24 | -42.16, -100.11 | -28.48, -73.81 | -28.43, -73.73 | -49.07, -108.94 | -48.98, -108.75 |
| ISF dc part at `tankp`, `tankn`, `ct` (10^11 rad/C) | -1.966, -2.047, -1.993 | -1.929, -2.002, -1.960 | -1.515, -1.530, -1.518 | -1.483, -1.500, -1.490 | -2.256, -2.361, -2.291 | -2.241, -2.304, -2.268 |
| Largest ISF difference, `tankp`, `tankn`, `ct` (% of peak) | | 2.0, 1.8, 2.8 | | 0.8, 0.7, 2.1 | | 0.6, 1.3, 9.0 |
| Carrier (GHz) | 3.2366 | 3.2363 | 3.1962 | 3.1961 | 3.2283 | 3.2276 |

Every row is met at every corner. Against the sign-off run, the start-up gains agree within 0.01%, the total within 0.07 dB, each source within 0.16 dB, the pushing within 0.22%, the flicker corner within 1.2% and the dc parts of the ISF within 2.4%. The pair's own flicker part, 11 to 26 dB under its white part, moves by up to 2.9 dB at tt, where it is smallest. The carrier falls by trap's warping at 2.5 ps. At ff the tail node's fitted ISF moves by up to 9% of its peak near the middle of the cycle (4.3% rms), mostly in its fourth harmonic (0.18 to 0.31·10^11 rad/C), while its peak moves by 2.9%, its dc part by 1.0% and the tail's part by 0.07 dB. That is the step's doing, not the solver's: the present bench at 2 ps (`python3 benches/dco_noise.py --corner ff --step-ps 2 --push-step-ps 2` on the sign-off run's header and cells) gives the sign-off run's ISFs within 0.6% of their peak and every figure within 0.01 dB (the pair's flicker part within 0.04 dB), in 349 CPU-s against 261 at 2.5 ps. KLU and source stepping therefore leave the figures as they were.

| CPU by run (s) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Start-up, two runs | 18 | 6 | 10 | 6 | 21 | 8 |
| Nominal run | 18 | 6 | 14 | 7 | 18 | 8 |
| Run with kicks | 275 | 172 | 267 | 149 | 303 | 198 |
| `.noise` at 16 bias points | 141 | 35 | 52 | 33 | 136 | 18 |
| Pushing, four runs | 77 | 28 | 53 | 30 | 97 | 29 |
| Bench, `cpu_s` | 530 | 248 | 397 | 226 | 576 | 261 |
| Bench, `cpu_s`, a second run | | 301 | | 285 | | 295 |

"Before" ran under the sign-off run's load (`signoff run -j 4` on 8 cores), "after" beside other benches at a load of 4 to 7 on 8 cores. The second runs, with `noopiter` added and the same figures, took 12 to 31% more CPU than the first under another mix of runs, so the two columns compare only roughly.

A shorter kick spacing was tried and not kept. With 1.95 ns between kicks and a 0.85 ns window before each, the run with kicks is 10% shorter, but its dc parts fell by another 1.3 to 3% and the total came to -117.41 and -115.22 dBc/Hz at tt and ff, 0.17 and 0.26 dB under the sign-off run (`python3 benches/dco_noise.py --corner CORNER` with that spacing and window set in the script, on the sign-off run's header and cells, schematic). The kicks then read less of the tank's slow settling.

### Tail flicker

The dc part of the ISF makes the tail's low-frequency noise the first concern. The first run at tt, before the tail gates were filtered (15:45, same command), gave -91.9 dBc/Hz at 1 MHz. The flicker of the bias block, mirrored 40 times into the tail, set the noise (its reference device `xm1` alone gave -92.7 dBc/Hz and the sink `xm3` -100.9 dBc/Hz), while the tail device's own flicker gave -131.5 dBc/Hz. The table shows the runs with the RC filter between `vbp` and the tail gates that `dco_core` now holds.

| Filter | Corner and run | Bias block part (dBc/Hz) | Total (dBc/Hz) |
|---|---|---|---|
| none | tt, 15:45 | -91.9 | -91.9 |
| 500 kΩ, 10 pF | ss, 16:03 | -121.5 | -116.3 |
| 500 kΩ, 10 pF | ff, 16:12 | -110.4 | -109.8 |
| 1 MΩ, 20 pF | tt, 16:36 | -120.7 | -116.3 |
| 1 MΩ, 20 pF | ff, 16:45 | -116.0 | -114.0 |
| 1 MΩ, 20 pF | ss, 16:55 | -126.8 | -117.2 |

At ff the bias block still leads, through `xm1` (-116.8 dBc/Hz alone). The step from the first filter to the second gained 6 dB at ff, where the nominal resistance and capacitance, with the tail gates' own capacitance, predict 10 dB. This suggests that the filter's pfet capacitor, whose gate sits at the tail's gate voltage near the device's threshold, gives less than its oxide capacitance. A capacitor held in inversion, a lower corner, or a smaller pushing (a fixed capacitor that stays in one region over the swing) would add margin at ff.

## Pushing

The pushing runs repeat the nominal run, 2.2 ns long, with a trim current of ±10 µA drawn from `vbp`, which moves the tail by about ±0.39 mA through the mirror, and with the supply of the oscillator, bias, drivers and buffers at ±5%. The frequency is the settled frequency that the coarse bench also measures: a fit of f - a exp(-(t - 0.6 ns)/tau) to the frequency of every cycle from 0.6 to 2.2 ns, with trap at a fixed 4 ps maximum step in every pushing run. The settling and the trapezoidal rule's lowering of the frequency (about -0.05% at 4 ps, the same in every run) cancel in the pushing, which is a difference of two runs: at 4 ps the pushing moves by 0.2% against 2 ps (section "Maximum step of 2.5 ps"). The tail current is the tail device's drain current at the operating point.

| Corner | df/dI tail (MHz/mA) | df/dVdd (MHz/V) | Nominal tail (mA) | Nominal swing (V, differential peak) |
|---|---|---|---|---|
| tt | -47.0 | -114.6 | 4.00 | 1.25 |
| ss | -32.5 | -86.2 | 3.27 | 1.06 |
| ff | -54.3 | -123.4 | 4.88 | 1.39 |

More tail current gives more swing and a lower frequency at every corner. A 1% supply step moves the DCO by 1.5 to 2.3 MHz, five to eight fine steps, so the supply of the oscillator must be quiet up to the loop's bandwidth.

## Figures

| Figure | Meaning |
|---|---|
| `startup_gain` | the lower start-up gain of coarse 0 and 31, fine 128 |
| `startup_gain_c0`, `startup_gain_c31` | each code's gain |
| `pn_1mhz_dbc` | phase noise at 1 MHz from the ISF and `.noise` (estimate) |
| `pn_SOURCE_dbc`, `pn_SOURCE_white_dbc`, `pn_SOURCE_flicker_dbc` | each source's part: pair, tail, bias, coil, banks, buffers |
| `pn_1mhz_push_dbc` | the total with the tail and bias flicker scaled to the measured pushing |
| `flicker_corner_hz` | offset where the low-frequency part meets the white part |
| `f0_hz` | carrier of the noise runs |
| `push_tail_mhz_per_ma`, `push_supply_mhz_per_v` | pushing |
| `cpu_s` | CPU seconds of every ngspice run of the bench |

`sources(setting)` in `benches/dco_noise.py` returns `pn_1mhz_dbc`, `flicker_corner_hz` and the parts by source for the model bench, which loads the script with `bbpll.spice.load_bench("dco_noise")`. With `quick=True` it runs the quick plan: 6 kicks at each node in the order `tankp`, `tankn`, `ct`, the ISF to the second harmonic and 8 bias points, at the same 2.5 ps step as the full plan.

| Quick plan | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `pn_1mhz_dbc` (dBc/Hz), estimate | -117.04 | -117.19 | -117.49 | -117.56 | -114.65 | -114.75 |
| Flicker corner (kHz) | 827.1 | 814.2 | 496.0 | 485.4 | 1280.1 | 1226.8 |
| ISF dc part at `tankp`, `tankn`, `ct` (10^11 rad/C) | -2.034, -2.005, -1.994 | -1.988, -1.979, -1.935 | -1.524, -1.519, -1.483 | -1.496, -1.490, -1.438 | -2.382, -2.359, -2.322 | -2.286, -2.288, -2.229 |
| CPU of the quick plan (s) | 255 | 149 and 138 | 205 | 142 | 271 | 146 |

"Before" is the model bench of the clean-clone sign-off run. "After" at tt is `signoff sim signoff/pll.toml model --corner tt` of the present bench (two runs, the second with `noopiter`), and at ss and ff `sources(setting, quick=True)` called alone on the sign-off run's header and cells (schematic, estimates). The quick plan moves by -0.06 to -0.15 dB and its flicker corner by -1.6 to -4.2%, more than the full plan, since its dc parts fall by 1.3 to 4.0%. At tt the DCO's period jitter that the model bench derives from them moves from 0.0440 to 0.0432 ps (estimate). A quick plan at 3 ps took 125 and 105 CPU-s at tt and ff, but moved the total by -0.32 and -0.41 dB, so it was not kept.

## Limits of the estimate

- The held nodes of each bias point fix the tank and tail voltages, but the switch nodes of the coarse units sit at their DC levels instead of following the swing.
- The white part is read at the carrier and used for every harmonic band of the ISF. The coil's noise has no dc part in the weighted sum because its two ends carry opposite ISFs.
- The kit models are quasi-static, with no gate or channel resistance noise of the MOS capacitors.
- The ISF comes from one amplitude of kick (5 fC), about 0.5% of the tank's peak charge, and misses settling slower than about 2 ns, which the pushing figure covers for the tail.
