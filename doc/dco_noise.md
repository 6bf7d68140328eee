# DCO start-up gain and phase noise

The `dco_noise` bench measures three things on the schematic of the LC oscillator: the small-signal loop gain at start-up, the phase noise at 1 MHz by source, and the pushing (frequency against tail current and supply). It runs the real oscillator: `dco_core` with its tail fed by `bias`, the coil, the banks driven by `bank_drivers` from sources on their active-low inputs, and both `cml2cmos` buffers, one into a kit clkbuf_8 and 50 fF, the other into the clock input of `div32`. Every figure below comes from the schematic, and every phase noise figure is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in a transient.

## Running the bench

| Command | Runs |
|---|---|
| `python3 benches/dco_noise.py --corner tt` | the whole bench at one corner, run folders under build/runs/noise/CORNER |
| `signoff sim signoff/pll.toml dco_noise --corner tt` | the same, as sign-off runs it |
| `python3 tools/plot_dco_noise.py build/runs/noise/tt/dco_noise/summary.json` | the plot of noise by source, from a run's summary |

The bench writes a copy of `benches/dco_noise.sp` or `benches/dco_noise_bias.sp` into a run folder beside `dco_noise_setup.inc`, which holds the corner header, the cells and the kick sources. You can run any copy by hand with `ngspice -b` in its folder and change its `.param` line. One corner takes 520 to 590 CPU-s on one core: about 5 s for start-up, 30 s for the kick-free nominal run, 320 to 350 s for the kick run, 50 s for the 16 bias points and 130 s for pushing.

## Start-up gain

The deck runs with `smallsignal=1`: an operating point and an AC sweep from 2.5 to 4 GHz of the tank's differential impedance, driven by a 1 A AC current between `tankn` and `tankp`. With the pair in place the differential conductance at the resonance, where the susceptance crosses zero, is (G - gm)/2, where G is every loss a side: the coil, the coarse switches that are on, the off units through their bias path, the fine bank, the fixed capacitor, both buffer inputs and the pair's own gds. The pair's gm comes from the operating point, so the gain is gm/G. The codes are coarse 0 and 31 at fine 128, and `startup_gain` is the lower of the two.

| Corner | Coarse 0: gain | Coarse 0: G a side (mS) | Coarse 31: gain | Coarse 31: G a side (mS) | Pair gm (mS) | Tail (mA) |
|---|---|---|---|---|---|---|
| tt | 4.53 | 4.68 | 3.69 | 5.73 | 21.18 | 4.00 |
| ss | 3.50 | 4.44 | 2.59 | 5.99 | 15.54 | 3.27 |
| ff | 5.12 | 5.23 | 4.51 | 5.94 | 26.76 | 4.88 |

These come from `signoff sim build/noise/pll.toml dco_noise --corner CORNER` (a scratch copy of `signoff/pll.toml` with the bench entry added). The small-signal resonance lies at 3.36 to 3.38 GHz at coarse 0 and 2.93 to 3.04 GHz at coarse 31. The loss at coarse 31 is higher because the coil's parallel resistance falls with frequency and every coarse switch is on. The row's limit is 2, and ss at coarse 31 is the tightest case.

## Phase noise method

The phase noise follows the impulse sensitivity function method (V. Orhan, *Design of a 2.4 GHz Low Power LC VCO in UMC 0.18 µm Technology*, section 3.3.2, after Hajimiri and Lee).

1. A nominal run without kicks (10 ns) gives the period and a rising zero crossing of `tankp - tankn` before 6 ns, when the amplitude has settled.
2. One transient of about 110 ns puts 48 charge kicks of 5 fC (3 ps pulses with 1 ps edges, about 0.5% of the tank's peak charge) into `tankp`, `tankn` and the tail node `ct` in turn, 16 on each node at evenly spread places of the cycle, about 2.2 ns apart. The kick edges sit on the 1 ps step grid, so every step of the run is 1 ps.
3. The phase step of each kick is read from the zero crossings. One fit covers the crossings of the 1.2 ns before the kick and those from 1 ns after it to the next kick, with a shared quadratic term for the tank's slow drift and one step term. A 13-term Fourier series (up to the sixth harmonic) through each node's 16 steps gives that node's ISF in rad/C.
4. At 16 bias points of one steady cycle, `benches/dco_noise_bias.sp` holds `tankp`, `tankn` and `ct` at their voltages of that instant and runs `.noise` with the Sparse solver. Its output is the ISF-weighted sum of the currents of the three held nodes, and of the coil on its own held ports, so each device's contribution is already weighted by the ISF of the node it drives, with the correct signs where it drives more than one.
5. The white part of each device is the mean over the cycle of its weighted density at the carrier. Its flicker part (the `1overf` generator at 1 MHz) is taken with the sign of the ISF of its node (`ct` for the tail and the bias block, its own drain for each pair device), averaged over the cycle and then squared, because only the dc part of the weighted flicker reaches the phase at low offsets. Other devices take the magnitude, which bounds their part from above. Devices are independent and add in power. L(Δf) is the sum divided by 2(2πΔf)².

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

The figures are estimates from the schematic, from `signoff sim build/noise/pll.toml dco_noise --corner CORNER` run between 16:26 and 16:55 on the tree with the 1 MΩ, 20 pF tail-gate filter in `dco_core` and the lvt fine bank. The limit is -105 dBc/Hz, and the leanest corner is ff, where the bias block's flicker (-116.0 dBc/Hz) lies 2 dB above all the other sources together. The white parts together give -117.8 to -119.1 dBc/Hz, near the -118 dBc/Hz that Leeson's formula gives for the plan. The flicker corner is where the low-frequency parts, each extrapolated with the slope of its `.noise` density between 100 kHz and 1 MHz, meet the white parts.

![Phase noise by source at tt](img/dco_noise_by_source.png)

The plot shows tt, drawn by `tools/plot_dco_noise.py` from that run's summary, with white parts falling as 1/f² and each flicker part with the slope of its `.noise` density between 100 kHz and 1 MHz. It starts at 100 kHz because that slope holds only near 1 MHz: below the tail-gate filter's corner the bias block's part turns back to 1/f³.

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

The pushing runs repeat the nominal 10 ns run with a trim current of ±10 µA drawn from `vbp`, which moves the tail by about ±0.39 mA through the mirror, and with the supply of the oscillator, bias, drivers and buffers at ±5%. The frequency is the mean over the last 8 cycles before 10 ns, with trap at a fixed 1 ps step in every run. The tail current is the tail device's drain current at the operating point.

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

`sources(setting)` in `benches/dco_noise.py` returns `pn_1mhz_dbc`, `flicker_corner_hz` and the parts by source for the model bench, which loads the script with `bbpll.spice.load_bench("dco_noise")`.

## Limits of the estimate

- The held nodes of each bias point fix the tank and tail voltages, but the switch nodes of the coarse units sit at their DC levels instead of following the swing.
- The white part is read at the carrier and used for every harmonic band of the ISF. The coil's noise has no dc part in the weighted sum because its two ends carry opposite ISFs.
- The kit models are quasi-static, with no gate or channel resistance noise of the MOS capacitors.
- The ISF comes from one amplitude of kick (5 fC), about 0.5% of the tank's peak charge, and misses settling slower than about 2 ns, which the pushing figure covers for the tail.
