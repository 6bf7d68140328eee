# LC oscillator

The oscillator is an NMOS cross-coupled pair on an LC tank, fed from a PMOS tail into the coil's centre tap. The tank holds a fixed thin-oxide MOS capacitor, a 5-bit coarse bank of switched MIM capacitors and a fine bank of switched MOS capacitors with 15 unary cells and 4 binary bits. The coil stays outside the drawn core as a pi model. Every figure below comes from the schematic.

## Ports

| Block | Ports |
|---|---|
| `dco_core` | tankp tankn ct vbp coarse4..0 fcell14..0 fine3..0 vdd vss |
| `coarse_bank` | tankp tankn coarse4..0 vdd vss |
| `fine_bank` | tankp tankn fcell14..0 fine3..0 vdd vss |
| `bank_drivers` | coarse_n4..0 fcell_n14..0 fine_n3..0 coarse4..0 fcell14..0 fine3..0 vdd vss |
| `coil` | tankp tankn ct vss |
| `bias` | en vbp vref vdd vss |

A bank line high switches its capacitor on, which lowers the frequency. Coarse code 0 is the highest band and 31 the lowest. For a fine code c, cells 0 to (c >> 4) - 1 are on and `fine3..0` carry c & 15, so mid-scale (128) is cells 0 to 7 on with the low bits at 0. The logic drives the active-low inputs of `bank_drivers`, which has a sky130_fd_sc_hd__clkinv_4 on each fine line and an inv_2 on each coarse line.

## Sizes

| Part | Device | Reason |
|---|---|---|
| Pair | nfet_01v8_lvt W = 5 um, L = 0.18 um, m = 16 a side | 2 mA a side near 0.75 V common mode, gm 20.7 mS at tt and 15.3 mS at ss |
| Tail | pfet_01v8 W = 5 um, L = 1 um, m = 160 | 4 mA at 25 uA a unit from the bias block; one unit leaves saturation above about 30 uA with 1.1 V across it |
| Tail gate filter | res_xhigh_po 0.35 x 134 um (about 1 Mohm), pfet_01v8 W = L = 5 um, m = 90 (about 20 pF) to the supply | corner near 8 kHz, so that the bias block's flicker noise does not reach the tail |
| Fixed capacitor | nfet_01v8_lvt W = 1 um, L = 0.25 um, m = 755 a side, gate on the tank | about 1.47 pF a side, short L and narrow fingers to keep channel and gate resistance low; 145 units more than the first cut, with the smaller coil, lower the fine step by about 10% |
| Coarse unit | two cap_mim_m3_1 of 2.9 x 2.9 um (18.6 fF), nfet_01v8 switch W = 6.4 um | 15.3 fF a side change a unit at tt; the step of the top band stays near 0.52% at ss (`doc/failures/dco-coarse-unit.md`) |
| Coarse bias | res_xhigh_po 0.35 x 20 um on each switch node, minimum inverter a bit | 150 kohm at 27 C, about 110 kohm at 125 C |
| Fine cell | 16 nfet_01v8_lvt units of W = 0.42 um, L = 0.15 um a side, source and drain on the tank, gate on the line | 15 cells carry the top four bits of the code, so one code step never swaps more than one cell against the low bits; an on unit stays in strong inversion at the tank's peak |
| Fine low bits | 8, 4, 2 and 1 of the same unit, with gate padding to a cell's load | every line carries a cell's gate load, so every driver lands together |
| Coil | 2.25 nH differential, series loss for `coil_q` at 3.2 GHz, 30 fF shunt at each end | sets a fine step near 280 kHz at 3.2 GHz with the fine unit above; at a given frequency the step is in proportion to the inductance |

The coil is two equal halves coupled with k = 0.5, and the centre tap is their midpoint. The differential inductance is 2.25 nH and each half carries half of the series resistance R = 2 pi (3.2 GHz) L / `coil_q`. A tail current into the tap sees the uncoupled part of each half, so the even-mode resonance lies well above the second harmonic. Each coarse bit is 2^k units through `m` and `mult` on the kit devices, and shares one pair of bias resistors and one minimum inverter. `mult` is set beside `m` on every kit device so that the mismatch models scale with the device's area.

The fixed capacitor is a gate-on-tank nfet_01v8_lvt with source, drain and body at vss. It is inverted over most of the swing, but it drops towards depletion at the trough (about 1.0 fF against 2.1 fF a unit between 0.1 and 1.3 V). The kit models are quasi-static, so the channel and gate resistance of the fixed capacitor and of the fine units are not simulated. With 1 um fingers and L = 0.25 um the estimated Q of the fixed capacitor is above 100.

## Tank tally

The tally comes from `benches/dco_tally.py` (tt, schematic, for example `python3 benches/dco_tally.py --corner tt --coarse 0 --fine 0 --freq 3.4649e9 --folder FOLDER`). Each element is driven alone by a differential AC source at the oscillator's DC common mode (0.750 V), at 3.465 GHz for coarse 0, fine 0 and at 3.055 GHz for coarse 31, fine 255, the frequencies of the coarse bench at tt. The table gives its capacitance and conductance a side. The coil row is its shunt capacitance, with the part that the series resistance adds at that frequency.

| Element | C a side (fF), coarse 0 fine 0 | C a side (fF), coarse 31 fine 255 | G a side (mS), coarse 0 / 31 |
|---|---|---|---|
| Pair (cross-coupled, with Miller) | 225 | 225 | 0.85 (own gds) |
| Fixed MOS | 1476 | 1476 | 0.05 / 0.04 |
| Wire estimate | 20 | 20 | 0 |
| Coil shunts | 43 | 52 | 3.40 / 4.37 |
| Two cml2cmos inputs | 12 | 13 | 0.08 |
| Coarse bank | 102 (all off) | 577 (all on) | 0.03 / 0.22 |
| Fine bank | 139 (all off) | 234 (all on) | 0.00 / 0.01 |
| Total | 2018 | 2597 | |

These small-signal totals lie about 7.5% above the large-signal tank capacitance that the coarse bench's frequencies give with 2.25 nH (1876 and 2413 fF a side), because the MOS capacitors lose capacitance at the trough of the swing, and the fixed capacitor is now a larger part of the tank.

## Coarse tuning

`benches/dco_coarse.py` runs the deck `benches/dco_coarse.sp` once for all its code pairs, in one ngspice. The deck holds the oscillator with its real `bias` block, the coil, and `bank_drivers` fed from DC sources at the codes. Two cml2cmos instances load the tank. The ADC buffer drives a kit clkbuf_8 and 50 fF, and the divider buffer drives the first stage of `div32`, which is the divider's whole clock input. Each run starts the tank near its swing, runs 1.6 ns with trap at a 1 ps maximum step, and fits the frequency of each cycle from 0.3 ns with a settling f - a·exp(-t/τ). A run fails if the fit's residual passes 50 kHz, if it moves the frequency more than 0.2 % from the last cycle, or if τ sits at the end of its range (`doc/failures/cpu-coarse-settling.md`). You can run the deck by hand in a folder that holds the `dco_coarse.inc` the script writes (corner header, kit cells, leaf cells and `dco_core`), after setting the codes on its `.param` line. The option `--hand COARSE,FINE` writes such a folder and prints the command, which starts ngspice in the kit's HSPICE compatibility mode.

The bench runs every coarse code at fine 0 and 255, and codes 0, 1, 15, 16 and 31 at fine 128 as well, 69 runs a corner. It prints these figures.

| Figure | Definition | Limit |
|---|---|---|
| `f_high_ghz` | coarse 0, fine 0 | at least 3.28 GHz |
| `f_low_ghz` | coarse 31, fine 255 | at most 3.12 GHz |
| `coarse_step_max_pct` | largest f(k) / f(k+1) - 1 over every pair of adjacent codes, at fine 0 and 255 (and 128 where both codes were run) | at most 0.6% |
| `overlap_min_steps` | least f(k+1, fine 0) - f(k, fine 255), over the larger of the pair's two end steps | at least 0.5 |

The step is largest at fine 0, where the tank holds the least capacitance, so it is not taken at mid-scale alone.

### Results

| Figure | Limit | tt (1.8 V, 27 C) | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) |
|---|---|---|---|---|
| Highest frequency (GHz) | at least 3.28 | 3.4649 | 3.4665 | 3.4170 |
| Lowest frequency (GHz) | at most 3.12 | 3.0547 | 2.9854 | 3.0742 |
| Largest coarse step (%) | at most 0.6 | 0.377 | 0.464 | 0.305 |
| Smallest coarse step (%) | none | 0.303 | 0.366 | 0.250 |
| Least overlap (coarse steps) | at least 0.5 | 5.06 | 3.70 | 6.36 |
| Coarse 0 and 31 at fine 128 (GHz) | above 3.2833 and below 3.1169 | 3.4245 and 3.0843 | 3.4268 and 3.0132 | 3.3780 and 3.1038 |
| Band nearest 3.2 GHz at fine 128 | none | 19 | 16 | 19 |
| CPU time of the sweep (s) | under 900 (budget) | 889.6 | 919.7 | 984.3 |

The figures come from `signoff sim signoff/pll.toml dco_coarse --corner CORNER` (schematic, the 2.25 nH coil and the fixed capacitor of 755 units), run while the machine was shared with other simulations, which inflates the CPU times. The band nearest 3.2 GHz comes from the fine bench's probes at the same corner (`doc/dco_fine.md`). The ss and ff corners use the kit's high and low resistor and capacitor corners, as the sign-off corners do.

![Coarse bands](img/dco_coarse_tuning.png)

The plot shows every band from fine 0 to fine 255 at each corner, with the output range of 3.12 to 3.28 GHz shaded. `tools/plot_dco_coarse.py` makes it from the `dco_coarse_CORNER.csv` of each corner in the clean-clone sign-off run of 23 December 2026 (schematic, the drivers written with `m`), whose figures are in the README.

| Corner | Coarse | Fine 0 (GHz) | Fine 128 (GHz) | Fine 255 (GHz) |
|---|---|---|---|---|
| tt | 0 | 3.46491 | 3.42448 | 3.38563 |
| tt | 1 | 3.45188 | 3.41187 | 3.37339 |
| tt | 15 | 3.28249 | 3.24750 | 3.21374 |
| tt | 16 | 3.27118 | 3.23648 | 3.20301 |
| tt | 31 | 3.11480 | 3.08427 | 3.05475 |
| ss | 0 | 3.46654 | 3.42677 | 3.38842 |
| ss | 1 | 3.45057 | 3.41125 | 3.37332 |
| ss | 15 | 3.24355 | 3.20969 | 3.17696 |
| ss | 16 | 3.22939 | 3.19588 | 3.16350 |
| ss | 31 | 3.04193 | 3.01318 | 2.98540 |
| ff | 0 | 3.41695 | 3.37798 | 3.34053 |
| ff | 1 | 3.40657 | 3.36793 | 3.33081 |
| ff | 15 | 3.27114 | 3.23662 | 3.20339 |
| ff | 16 | 3.26242 | 3.22813 | 3.19509 |
| ff | 31 | 3.13448 | 3.10382 | 3.07418 |


## Start-up gain

`benches/dco_tally.py` computes the small-signal loop gain at the DC operating point and at the frequency that the coarse bench gives for that corner and code. The pair is measured twice, cross-coupled and with its gates held at AC ground. The difference of the two conductances is gm, and the second gives the pair's own output loss. The gain is gm divided by the sum of every loss a side, which is the coil, the coarse bank (switches on and off units through their bias resistors), the fine bank, the fixed capacitor, both cml2cmos inputs and the pair's gds.

| Corner | Coarse 0 | Coarse 31 |
|---|---|---|
| tt | 4.61 | 3.78 |
| ss | 3.40 | 2.55 |

These gains come from `benches/dco_tally.py` at fine 128 (for example `python3 benches/dco_tally.py --corner ss --coarse 31 --fine 128 --freq 3.0132e9`), with the pair biased at its DC common mode of about 0.75 V. The smaller coil lowers the tank's parallel resistance, so the gains fell by about a tenth from the first tank's 5.08 / 4.10 at tt and 3.80 / 2.78 at ss. The oscillating tank sits near 0.6 V at ss, where the pair has less gm, so the ss figures are optimistic. The sign-off figure comes from the `dco_noise` bench, whose start-up step gave 4.07 / 3.39 at tt, 3.11 / 2.37 at ss and 4.67 / 4.16 at ff with this tank (`signoff sim signoff/pll.toml dco_noise --corner CORNER`, from the bench's log, since the bench then timed out in its ISF run on a loaded machine).

## Fine bank and noise

The fine bank's steps, carries and mismatch are described in `doc/dco_fine.md`, and the phase noise and start-up figures of sign-off in `doc/dco_noise.md`.

## Running the benches

| Command | Runs | CPU time |
|---|---|---|
| `python3 benches/dco_coarse.py --corner tt` | every coarse band at fine 0 and 255, 69 runs in one ngspice | 622 to 661 CPU-s a corner in the clean-clone sign-off run of 23 December 2026, eight simulations at once |
| `python3 benches/dco_coarse.py --corner ss --codes 0,1` | coarse codes 0 and 1 only | 51 to 62 s |
| `python3 benches/dco_coarse.py --corner tt --hand 16,128` | writes one run folder for a run by hand | none |
| `python3 benches/dco_tune.py --corners tt,ss,ff --coarse 0,16,31 --fine 0,128,255 --stop 10` | frequency, swing and current at chosen codes, all codes of a corner in one ngspice run of the coarse deck | 47 CPU-s for one 4 ns run at tt on a loaded machine |
| `python3 benches/dco_tally.py --corner ss --coarse 31 --fine 128 --freq 3.0132e9 --folder FOLDER` | tank tally and start-up gain | a few seconds |
| `python3 tools/plot_dco_coarse.py RUN/tt/dco_coarse_tt.csv RUN/ss/dco_coarse_ss.csv RUN/ff/dco_coarse_ff.csv` | the tuning plot | none |

Run folders are under `build/runs/` unless `--folder` names another. Every run starts ngspice in the kit's HSPICE compatibility mode, as sign-off does.
