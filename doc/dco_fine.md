# DCO fine bank

The fine bank tunes the DCO in steps of about 280 kHz near 3.2 GHz. It holds 15 unary cells for the top four bits of the 8-bit fine code and four binary bits for the low four. Every unit is the same switched MOS capacitor, so a cell is 16 units and a code step never swaps more than one cell against the low bits. Every line has the same driver and the same gate load, so all the lines of a code step land together.

## Ports

| Block | Ports | Notes |
|---|---|---|
| `fine_bank` | tankp tankn fcell14..0 fine3..0 vdd vss | a line high switches its capacitance on and lowers the frequency |
| `bank_drivers` | coarse_n4..0 fcell_n14..0 fine_n3..0 coarse4..0 fcell14..0 fine3..0 vdd vss | the devices of a sky130_fd_sc_hd__clkinv_4 on each fine line and of an inv_2 on each coarse line; the logic drives the active-low inputs from one register stage |

A fine code c turns on cells 0 to (c >> 4) - 1 and the low bits c & 15. Mid-scale (128) is cells 0 to 7 with the low bits off.

| Code step | Lines that switch | Carry name |
|---|---|---|
| k to k+1, k mod 16 = 0, 2, 4, ... | fine0 on | bit0 |
| k mod 16 = 1, 5, 9, 13 | fine1 on, fine0 off | bit1 |
| k mod 16 = 3, 11 | fine2 on, fine1 and fine0 off | bit2 |
| k mod 16 = 7 | fine3 on, fine2 to fine0 off | bit3 |
| k mod 16 = 15 | one cell on, all four low bits off | cell |

## Sizes

| Part | Device | Reason |
|---|---|---|
| Unit | nfet_01v8_lvt W = 0.42 um, L = 0.15 um, source and drain on the tank, gate on the line, one a side | smallest device with a model, about 0.37 fF a side over the swing; the low threshold keeps an on unit in strong inversion at the tank's peak |
| Cell | one unit with `m` and `mult` 16 a side | `mult` keeps the kit's mismatch scaled to the area |
| Low bits | units with `m` and `mult` 8, 4, 2 and 1 a side | binary weights |
| Padding | nfet_01v8_lvt gates to vss, 16, 24, 28 and 30 units on fine3 to fine0 | every line carries 32 unit gates, as a cell does |
| Fine line driver | sky130_fd_sc_hd__clkinv_4 | its 6 um pull-up holds the on line against the tank's common mode (see below), and it lands in about 50 ps |

An on unit couples its gate line to the tank through its channel. The two sides of the tank cancel on a line, but the tank's common mode, which swings about 35 mV at twice the frequency, does not. A cell line couples 32 units to the tank, while a low line couples 2 to 16 and holds the rest of its load as padding to ground, so a line that bounces makes a cell worth more or less than 16 low units. With an inv_2 on every line a carry into a cell read 1.3 unit steps at ff. The note `doc/failures/dco-fine-gate-line-bounce.md` compares the drivers that were tried. The clkinv_4 costs 10 kit MOSFETs a line, against 16 for an inv_8, which held the carry about 15 kHz lower. The drivers are written as the cells' own devices with their parallel fingers given as `m` (four nfet_01v8 of 0.42 um and six pfet_01v8_hvt of 1 um for clkinv_4), with junction areas, which the kit's cell netlists leave out. The simulator then evaluates two devices a line instead of ten, and a 4 ns run of the DCO at coarse 19 took 13 CPU-s against 23 with the cell instances, at 3.20400 against 3.20403 GHz (`benches/dco_tune.py`, tt, both runs started together on an otherwise idle machine). MOS decoupling on the line held it as well, but left a slow tail on every rising line that the bench could not separate from the step.

## Testbench

`benches/dco_fine.sp` is a plain deck. It contains the DCO core with the real `bias` block, the coil, both cml2cmos buffers (the ADC buffer into a clkbuf_8 and 50 fF, the divider buffer into div32's first stage) and `bank_drivers`. Each active-low driver input is fed from a source with 100 ps edges through 1 kohm, which stands for the register's output. It runs with trap at a fixed maximum step of 2 ps, and every source edge falls on that grid, so the simulator takes the same steps in every slot.

| Parameter | Default | Meaning |
|---|---|---|
| `coarse` | 16 | coarse code, static |
| `fine0` to `fine26` | 127, then 128 | fine code of each slot |
| `t_switch` | 6 ns | logic edge of the first change |
| `t_hold` | 6 ns | length of every later slot |
| `t_edge` | 100 ps | source edge |
| `t_stop` | 12 ns | end of the run |
| `t_step` | 2 ps | largest time step; `t_switch`, `t_hold` and half of `t_edge` must be whole multiples of it |
| `bias_in`, `drop_off`, `drop_on` | 0.853 V, 80 mV, 9 mV | start levels of the slow nodes |

With the defaults the deck takes one step, from 127 to 128, at 6 ns. The buffers' self-biased inputs and the coarse switch nodes settle over 3 ns and tens of nanoseconds, and they pull the frequency by up to 0.3 MHz on the way, so the deck starts them at their levels under the swing.

`benches/dco_fine.py` runs the deck in these steps.

1. The start band (coarse 19 at tt and ff, 16 at ss, the band nearest 3.2 GHz at mid-scale) runs through codes 126, 127, 128, 128 and 129. This checks the middle of a band directly and gives the tank's swing and common mode for the bank-alone runs.
2. Short probes (2.5 ns, frequency from 1.5 ns) measure the mid-scale frequency of other bands. A straight line of 1 / f^2 against the coarse code through the measured bands predicts the rest, since the coarse bank adds equal units. The bands that the band search can pick for a target in 3.12 to 3.28 GHz are those whose half-way points to their neighbours enclose part of the range. The predicted top and bottom bands are measured, and so is every band whose half-way point to a neighbour lies within 1.5 MHz of either end of the range, until none is left.
3. The top and bottom covering bands run twice each, once through 0, 1, 2, 3, 4, 7, 8, 15, 15, 16, 16 and once through 239, 240, 240, 241, 242, 243, 244, 247, 248, with a new code every 1.08 ns from 3.7 ns on. Each run holds every carry type at one end of the band. The code after a cell carry is held for two slots, and so is 15 after the jump from 8, because the fit's time constant otherwise moved the cell carry 15 to 16 by about 27 kHz for each 0.1 ns. No run jumps across the band, because a jump of tens of megahertz moves the slow nodes again.

The largest steps lie in the top band and the smallest in the bottom band, because the step grows as f^3 from band to band, so the bands between them are not run. The middle check compares the start band's measured steps with the steps of the two end bands interpolated in f^3 at the start band's frequency.

The script finds the zero crossings of the tank, each as the root of the cubic through the two samples on either side, and fits one phase line to every window, from 0.1 ns after the last line of the step crosses mid-supply, with an exponential settling term. A carry kicks the tank's amplitude, and the frequency then settles with a time constant of about 0.5 ns, which the fit chooses once for the run from 0.4, 0.5 and 0.6 ns. The first window starts at 2.0 ns, while the tank still settles from its start, and the fit gives it a time constant of its own from 0.30 to 0.90 ns. A step is the fall in frequency between two adjacent windows. A carry kick is the jump, at the logic's edge, between the phase lines fitted before and after the change, given as the DCO's phase advance in picoseconds. Every step of an end band is derived from its carry type, interpolated in code between that type's two measured ends.

Mismatch comes from `benches/dco_fine_bank.sp`, which drives the bank and its drivers alone. Each side is fed through 10 ohm (about the coil's even-mode reactance at twice the frequency) from a sine at the tank's measured swing and common mode, plus the common mode's second harmonic at its measured amplitude and phase, so that the lines bounce as in the oscillator. The deck turns on one line at a time and takes each line's capacitance from the fundamentals of the current and the voltage at the bank, against a final state with every line off. The first state carries the start of the run and moved every line alike by up to 0.06 fF, so it is not used. Ten seeds of the kit's mismatch give each line's change from nominal. Each change is turned into frequency with the band's own df/dC, taken from the oscillator over codes 0 to 16 and 239 to 248, and added to the derived nominal steps.

| Figure | Meaning |
|---|---|
| `bands`, `band_top`, `band_bottom` | number of covering bands and the two ends |
| `step_min_khz`, `step_max_khz` | smallest and largest step over every code of the two end bands and the start band's measured steps, nominal |
| `carry_kick_max_ps` | largest kick over every measured single step |
| `landing_skew_max_ps` | largest spread of the lines' mid-supply crossings within one step |
| `middle_check_khz` | largest difference between the start band's measured steps 126 to 129 and those interpolated from the end bands |
| `tank_cm2_mv` | the tank's common mode at twice the frequency, amplitude, start band |
| `cell_units` | a cell in units of fine0 in the bank-alone run, nominal |
| `carry_mismatch_min_khz`, `carry_mismatch_max_khz` | cell carries over ten seeds in the two end bands |
| `mismatch_step_min_khz`, `mismatch_step_max_khz` | every step over ten seeds in the two end bands |
| `cpu_s` | CPU seconds of all the ngspice runs |

The model bench imports the script with `bbpll.spice.load_bench("dco_fine")` and calls `code_map(setting, coarse, codes)` for the frequency of fine codes in a band and `carry_kicks(setting, coarse)` for the kick of each carry type in picoseconds. Both run the band's two end runs.

## Results

Every figure below comes from the schematic, with the command `signoff sim signoff/pll.toml dco_fine --corner CORNER --out FOLDER` (ten mismatch seeds, the kit's corner models, trap with a 2 ps maximum step), with clkinv_4 line drivers, the 2.25 nH coil and the fixed capacitor of 755 units. The steps are nominal, the mismatch rows come from the bank-alone runs scaled by each band's df/dC, and the CPU time is that of every ngspice run of the bench, measured while the machine ran seven to nine simulations on 8 cores.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Covering bands (top to bottom) | | 12 to 27 (16) | 10 to 22 (13) | 10 to 29 (20) |
| Start band, mid-scale frequency | | 19, 3.2044 GHz | 16, 3.1961 GHz | 19, 3.2019 GHz |
| `step_min_khz` | at least 150 | 229.57 | 227.72 | 230.17 |
| `step_max_khz` | at most 400 | 308.88 | 306.20 | 323.80 |
| `carry_kick_max_ps` | at most 0.3 | 0.0144 | 0.0084 | 0.0334 |
| `landing_skew_max_ps` | | 7.77 | 24.36 | 7.44 |
| `middle_check_khz` | | 18.75 | 11.34 | 11.03 |
| `tank_cm2_mv` | | 34.3 | 24.1 | 37.6 |
| `cell_units` | | 16.268 | 16.141 | 16.412 |
| `carry_mismatch_min_khz` | at least 150 | 232.24 | 228.17 | 253.37 |
| `carry_mismatch_max_khz` | at most 400 | 330.05 | 314.89 | 336.63 |
| `mismatch_step_min_khz` | | 221.44 | 223.20 | 223.83 |
| `mismatch_step_max_khz` | | 330.05 | 314.89 | 336.63 |
| CPU (s) | | 275 | 285 | 273 |

With the wire estimates and the fixed capacitor of 172 fingers of 4 um (`doc/dco.md`, Wire estimates), the bench at ff gave the figures below (`signoff sim signoff/pll.toml dco_fine --corner ff --out FOLDER`, schematic, run before the tail gate filter's fix, which moved no coarse frequency at ff by more than 0.1 MHz). The 17 fF on each line slow its edges, and the largest carry kick doubles, still a fifth of its limit.

| Figure | Limit | ff, 755 units of 1 um | ff, wire estimates, 172 fingers of 4 um |
|---|---|---|---|
| Covering bands (top to bottom) | | 10 to 29 (20) | 6 to 26 (21) |
| `step_min_khz` | at least 150 | 230.17 | 225.81 |
| `step_max_khz` | at most 400 | 323.80 | 309.63 |
| `carry_kick_max_ps` | at most 0.3 | 0.0334 | 0.0666 |
| `landing_skew_max_ps` | | 7.44 | 10.88 |
| `carry_mismatch_min_khz` | at least 150 | 253.37 | 247.15 |
| `carry_mismatch_max_khz` | at most 400 | 336.63 | 324.66 |
| `cell_units` | | 16.412 | 16.229 |
| CPU (s) | | 273 | 129 |

The largest nominal step is the cell carry from 239 to 240 in the top band at ff (323.8 kHz, against 273.8 to 287.0 kHz for the other steps at that end of coarse 10), and the cell carry 15 to 16 of the same band reads 317.8 kHz. A run of that high chain with the first change at 8 ns, after the tank's start has settled, gives 319.2 kHz for the carry (ff, coarse 10, 2 ps step). A carry into a cell still reads about 1.05 to 1.15 unit steps in the oscillator, while the bank alone under the tank's common mode reads it as 16.1 to 16.4 units of `fine0`. Mismatch adds up to 13 kHz to the largest carry at ff. The start band's measured steps differ by at most 11 to 19 kHz from those interpolated in f^3 from the end bands, which is about the spread of single 1.08 ns slots. The kicks stay under 0.04 ps, because the clkinv_4's wide pull-up and narrow pull-down land rising and falling lines within 8 ps of each other at tt and ff.

The bench ran 2 to 4 probes of 2.5 ns, one run of 8 ns (the start band) and four of 12.3 to 14.5 ns (the end bands), about 70 ns of oscillator in all, and 11 bank-alone runs, which took a sixth to a fifth of the CPU. The 1 ps and 2 ps comparison, with a pair of whole runs at tt, is in the DCO document under "Time step".

## Mismatch attempts

The major carries under mismatch were the first miss. Each attempt below is a bank-alone run (`python3 benches/dco_fine_mismatch.py --corner tt --seeds 10`, schematic, seeds 1 to 10, purely differential swing, inv_2 drivers), with the carries expressed at a 340 kHz unit step.

| Attempt | Change | Sigma of the carries | Range over 10 seeds |
|---|---|---|---|
| 1 | none (nfet_01v8 units 0.42/0.15 um) | 61.0 kHz | 151.5 to 478.0 kHz |
| 2 | swing of 0.50 V a side instead of 0.61 V, as a smaller tank swing would give | 56.8 kHz | 179.3 to 487.1 kHz |
| 3 | units of twice the width, which would need twice the tank capacitance | 28.1 kHz | 270.4 to 415.5 kHz |
| 4 | nfet_01v8_lvt units, adopted | 12.0 kHz | 296.6 to 360.6 kHz |

## Running the benches

| Command | Runs |
|---|---|
| `python3 benches/dco_fine.py --corner tt` | the start band's middle, the probes, both end bands and ten mismatch seeds; run folders under build/runs/fine/tt |
| `python3 benches/dco_fine.py --corner tt --step 1` | the same with a 1 ps maximum step in the oscillator runs |
| `python3 benches/dco_fine.py --corner tt --bands 12,27 --seeds 2` | chosen end bands, with fewer seeds, while you work on the bank |
| `python3 benches/dco_fine_mismatch.py --corner tt --drivers FILE --cm2 0.035 --phase 104` | the bank alone over ten seeds, with a trial netlist of the drivers (or of the bank, `--fine-bank`) |
| `signoff sim signoff/pll.toml dco_fine --corner tt --out FOLDER` | the bench as sign-off runs it |

To run the deck by hand, copy `benches/dco_fine.sp` into a folder, write `dco_fine_setup.inc` there with the `.include` lines of a corner header (`python3 -m bbpll.corners tt`), the leaf cells, the kit's standard cells and `circuits/dco_core.sp`, set the parameters, and run `ngspice -b dco_fine.sp`. It writes the tank and every bank line to `waves.txt`.
