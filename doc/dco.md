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

A bank line high switches its capacitor on, which lowers the frequency. Coarse code 0 is the highest band and 31 the lowest. For a fine code c, cells 0 to (c >> 4) - 1 are on and `fine3..0` carry c & 15, so mid-scale (128) is cells 0 to 7 on with the low bits at 0. The logic drives the active-low inputs of `bank_drivers`, which has one sky130_fd_sc_hd__inv_2 a line.

## Sizes

| Part | Device | Reason |
|---|---|---|
| Pair | nfet_01v8_lvt W = 5 um, L = 0.18 um, m = 16 a side | 2 mA a side near 0.75 V common mode, gm 20.7 mS at tt and 15.3 mS at ss |
| Tail | pfet_01v8 W = 5 um, L = 1 um, m = 160 | 4 mA at 25 uA a unit from the bias block; one unit leaves saturation above about 30 uA with 1.1 V across it |
| Tail gate filter | res_xhigh_po 0.35 x 134 um (about 1 Mohm), pfet_01v8 W = L = 5 um, m = 90 (about 20 pF) to the supply | corner near 8 kHz, so that the bias block's flicker noise does not reach the tail |
| Fixed capacitor | nfet_01v8_lvt W = 1 um, L = 0.25 um, m = 610 a side, gate on the tank | 1.19 pF a side, short L and narrow fingers to keep channel and gate resistance low |
| Coarse unit | two cap_mim_m3_1 of 2.9 x 2.9 um (18.6 fF), nfet_01v8 switch W = 6.4 um | 15.3 fF a side change a unit at tt; the step of the top band stays near 0.52% at ss (`doc/failures/dco-coarse-unit.md`) |
| Coarse bias | res_xhigh_po 0.35 x 20 um on each switch node, minimum inverter a bit | 150 kohm at 27 C, about 110 kohm at 125 C |
| Fine cell | 16 nfet_01v8_lvt units of W = 0.42 um, L = 0.15 um a side, source and drain on the tank, gate on the line | 15 cells carry the top four bits of the code, so one code step never swaps more than one cell against the low bits; an on unit stays in strong inversion at the tank's peak |
| Fine low bits | 8, 4, 2 and 1 of the same unit, with gate padding to a cell's load | every line carries a cell's gate load, so every driver lands together |
| Coil | 2.5 nH differential, series loss for `coil_q` at 3.2 GHz, 30 fF shunt at each end | sets a fine step near 300 kHz with the fine unit above |

The coil is two equal halves coupled with k = 0.5, and the centre tap is their midpoint. The differential inductance is 2.5 nH and each half carries half of the series resistance R = 2 pi (3.2 GHz) L / `coil_q`. A tail current into the tap sees the uncoupled part of each half, so the even-mode resonance lies well above the second harmonic. Each coarse bit is 2^k units through `m` and `mult` on the kit devices, and shares one pair of bias resistors and one minimum inverter. `mult` is set beside `m` on every kit device so that the mismatch models scale with the device's area.

The fixed capacitor is a gate-on-tank nfet_01v8_lvt with source, drain and body at vss. It is inverted over most of the swing, but it drops towards depletion at the trough (about 1.0 fF against 2.1 fF a unit between 0.1 and 1.3 V). The kit models are quasi-static, so the channel and gate resistance of the fixed capacitor and of the fine units are not simulated. With 1 um fingers and L = 0.25 um the estimated Q of the fixed capacitor is above 100.

## Tank tally

The tally comes from `benches/dco_tally.py` (tt, schematic). Each element is driven alone by a differential AC source at the oscillator's DC common mode (0.750 V), at 3.504 GHz for coarse 0, fine 0 and at 3.047 GHz for coarse 31, fine 255. The table gives its capacitance and conductance a side. The coil row is its shunt capacitance, with the part that the series resistance adds at that frequency.

| Element | C a side (fF), coarse 0 fine 0 | C a side (fF), coarse 31 fine 255 | G a side (mS), coarse 0 / 31 |
|---|---|---|---|
| Pair (cross-coupled, with Miller) | 225 | 225 | 0.85 (own gds) |
| Fixed MOS | 1193 | 1193 | 0.04 / 0.03 |
| Wire estimate | 20 | 20 | 0 |
| Coil shunts | 41 | 50 | 3.00 / 3.95 |
| Two cml2cmos inputs | 12 | 13 | 0.08 |
| Coarse bank | 102 (all off) | 577 (all on) | 0.03 / 0.21 |
| Fine bank | 139 (all off) | 234 (all on) | 0.01 |
| Total | 1733 | 2311 | |

These small-signal totals lie 5 to 6% above the large-signal tank capacitance that the coarse bench's frequencies give with 2.5 nH (1651 and 2183 fF a side), because the MOS capacitors lose capacitance at the trough of the swing.

## Coarse tuning

`benches/dco_coarse.py` runs the deck `benches/dco_coarse.sp` once for each code pair, one ngspice at a time. The deck holds the oscillator with its real `bias` block, the coil, and `bank_drivers` fed from DC sources at the codes. Two cml2cmos instances load the tank. The ADC buffer drives a kit clkbuf_8 and 50 fF, and the divider buffer drives the first stage of `div32`, which is the divider's whole clock input. Each run kicks the tank by 0.12 V, runs 3.6 ns with trap at a 1 ps maximum step, and takes the frequency over five whole cycles from 1.5 ns. You can run the deck by hand in a folder that holds the `dco_coarse.inc` the script writes (corner header, kit cells, leaf cells and `dco_core`), after setting the codes on its `.param` line. The option `--hand COARSE,FINE` writes such a folder and prints the command, which starts ngspice in the kit's HSPICE compatibility mode.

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
| Highest frequency (GHz) | at least 3.28 | 3.5036 | 3.5172 | 3.4410 |
| Lowest frequency (GHz) | at most 3.12 | 3.0469 | 2.9820 | 3.0606 |
| Largest coarse step (%) | at most 0.6 | 0.423 | 0.521 | 0.342 |
| Smallest coarse step (%) | none | 0.332 | 0.400 | 0.274 |
| Least overlap (coarse steps) | at least 0.5 | 5.03 | 3.70 | 6.32 |
| CPU time of the sweep (s) | under 900 (budget) | 663.6 | 656.1 | 706.0 |

The figures come from `python3 benches/dco_coarse.py --corner CORNER --folder build/runs/coarse/CORNER` (schematic). A tt run under `signoff sim`, with the bench entered as the command `python3 benches/dco_coarse.py`, gave the same figures to the last digit in 660.8 s of CPU. The ss and ff corners use the kit's high and low resistor and capacitor corners, as the sign-off corners do.

![Coarse bands](img/dco_coarse_tuning.png)

The plot shows every band from fine 0 to fine 255 at each corner, with the output range of 3.12 to 3.28 GHz shaded. `tools/plot_dco_coarse.py` makes it from the three runs' `dco_coarse_CORNER.csv`.

| Corner | Coarse | Fine 0 (GHz) | Fine 128 (GHz) | Fine 255 (GHz) |
|---|---|---|---|---|
| tt | 0 | 3.50362 | 3.45809 | 3.41446 |
| tt | 1 | 3.48885 | 3.44382 | 3.40065 |
| tt | 15 | 3.29828 | 3.25924 | 3.22176 |
| tt | 16 | 3.28570 | 3.24703 | 3.20991 |
| tt | 31 | 3.11255 | 3.07910 | 3.04687 |
| ss | 0 | 3.51718 | 3.47245 | 3.42939 |
| ss | 1 | 3.49899 | 3.45481 | 3.41227 |
| ss | 15 | 3.26610 | 3.22866 | 3.19255 |
| ss | 16 | 3.25045 | 3.21343 | 3.17772 |
| ss | 31 | 3.04385 | 3.01235 | 2.98202 |
| ff | 0 | 3.44102 | 3.39716 | 3.35521 |
| ff | 1 | 3.42930 | 3.38583 | 3.34428 |
| ff | 15 | 3.27746 | 3.23912 | 3.20240 |
| ff | 16 | 3.26779 | 3.22974 | 3.19328 |
| ff | 31 | 3.12656 | 3.09293 | 3.06062 |

The window starts before the amplitude has fully settled from the kick. Runs of 10 ns with a window from 7.9 ns (`python3 benches/dco_tune.py --stop 10`) differ from the sweep by +0.17 MHz at tt (coarse 16, fine 128), +0.18 MHz at ss (coarse 31, fine 255) and -0.17 MHz at ff (coarse 0, fine 0). Adjacent codes settle alike, so the steps and overlaps move far less than the frequencies themselves. Compare frequencies only between runs with the same step pattern, because trap at 1 ps shifts 3.2 GHz by about 100 kHz.

## Start-up gain

`benches/dco_tally.py` computes the small-signal loop gain at the DC operating point and at the frequency that the coarse bench gives for that corner and code. The pair is measured twice, cross-coupled and with its gates held at AC ground. The difference of the two conductances is gm, and the second gives the pair's own output loss. The gain is gm divided by the sum of every loss a side, which is the coil, the coarse bank (switches on and off units through their bias resistors), the fine bank, the fixed capacitor, both cml2cmos inputs and the pair's gds.

| Corner | Coarse 0 | Coarse 31 |
|---|---|---|
| tt | 5.08 | 4.10 |
| ss | 3.80 | 2.78 |

These gains come from `benches/dco_tally.py` at fine 128 (for example `python3 benches/dco_tally.py --corner ss --coarse 31 --fine 128 --freq 3.0124e9`), with the pair biased at its DC common mode of about 0.75 V. The oscillating tank sits near 0.6 V at ss, where the pair has less gm, so the ss figures are optimistic. The sign-off figure comes from the `dco_noise` bench.

## Fine bank and noise

The fine bank's steps, carries and mismatch are described in `doc/dco_fine.md`, and the phase noise and start-up figures of sign-off in `doc/dco_noise.md`.

## Running the benches

| Command | Runs | CPU time |
|---|---|---|
| `python3 benches/dco_coarse.py --corner tt` | every coarse band at fine 0 and 255, 69 runs | 656 to 706 s a corner |
| `python3 benches/dco_coarse.py --corner ss --codes 0,1` | coarse codes 0 and 1 only | 51 to 62 s |
| `python3 benches/dco_coarse.py --corner tt --hand 16,128` | writes one run folder for a run by hand | none |
| `python3 benches/dco_tune.py --corners tt,ss,ff --coarse 0,16,31 --fine 0,128,255 --stop 10` | frequency, swing and current at chosen codes | 22 to 23 s a 10 ns run |
| `python3 benches/dco_tally.py --corner ss --coarse 31 --fine 128 --freq 3.0124e9` | tank tally and start-up gain | a few seconds |
| `python3 tools/plot_dco_coarse.py RUN/tt/dco_coarse_tt.csv RUN/ss/dco_coarse_ss.csv RUN/ff/dco_coarse_ff.csv` | the tuning plot | none |

Run folders are under `build/runs/` unless `--folder` names another. Every run starts ngspice in the kit's HSPICE compatibility mode, as sign-off does.
