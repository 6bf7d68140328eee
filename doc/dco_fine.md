# DCO fine bank

The fine bank tunes the DCO in steps of about 310 kHz near 3.2 GHz. It holds 15 unary cells for the top four bits of the 8-bit fine code and four binary bits for the low four. Every unit is the same switched MOS capacitor, so a cell is exactly 16 units and a code step never swaps more than one cell against the low bits. One kit inverter drives each line, and every line carries the same gate load, so all the lines of a code step land together.

## Ports

| Block | Ports | Notes |
|---|---|---|
| `fine_bank` | tankp tankn fcell14..0 fine3..0 vdd vss | a line high switches its capacitance on and lowers the frequency |
| `bank_drivers` | coarse_n4..0 fcell_n14..0 fine_n3..0 coarse4..0 fcell14..0 fine3..0 vdd vss | one sky130_fd_sc_hd__inv_2 a line; the logic drives the active-low inputs from one register stage |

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
| Unit | nfet_01v8_lvt W = 0.42 um, L = 0.15 um, source and drain on the tank, gate on the line, one a side | smallest device, about 0.37 fF a side over the swing; the low threshold keeps an on unit in strong inversion at the tank's peak |
| Cell | one unit with `m` and `mult` 16 a side | `mult` keeps the kit's mismatch scaled to the area |
| Low bits | units with `m` and `mult` 8, 4, 2 and 1 a side | binary weights |
| Padding | nfet_01v8_lvt gates to vss, 16, 24, 28 and 30 units on fine3 to fine0 | every line carries 32 unit gates, as a cell does |
| Driver | sky130_fd_sc_hd__inv_2 on every line | holds the line against the tank's swing (see below) |

The gate of an on unit sees the tank through its channel, so the tank's swing couples into the line. A weak driver lets the line bounce with the swing, and the bounce changes the unit's capacitance. A cell line couples 32 units to the tank while a low line couples at most 16 and holds the rest as padding to ground, so a bouncing line makes a cell worth less than 16 low units. The note `doc/failures/dco-fine-driver-impedance.md` gives the figures.

## Testbench

`benches/dco_fine.sp` is a plain deck. It contains the DCO core with the real `bias` block, the coil, both cml2cmos buffers (the ADC buffer into a clkbuf_8 and 50 fF, the divider buffer into a copy of div32's 2x clock input inverter and the gate that it drives), and `bank_drivers`. Each active-low driver input is fed from a source with 100 ps edges through 1 kohm, which stands for the register's output. It runs with trap at a fixed maximum step of 1 ps.

| Parameter | Default | Meaning |
|---|---|---|
| `coarse` | 16 | coarse code, static |
| `fine0` to `fine26` | 127, then 128 | fine code of each slot |
| `t_switch` | 6 ns | logic edge of the first change |
| `t_hold` | 6 ns | length of every later slot |
| `t_edge` | 100 ps | source edge |
| `t_stop` | 12 ns | end of the run |
| `bias_in`, `drop_off`, `drop_on` | 0.853 V, 80 mV, 9 mV | start levels of the slow nodes |

With the defaults the deck takes one step, from 127 to 128, at 6 ns. The buffers' self-biased inputs and the coarse switch nodes settle over 3 ns and tens of nanoseconds, and they pull the frequency by up to 0.3 MHz on the way, so the deck starts them at their levels under the swing.

`benches/dco_fine.py` runs the deck twice for every band, once through 0, 1, 2, 3, 4, 7, 8, 15, 16 and once through 239, 240, 241, 242, 243, 244, 247, 248, with a new code every 1.08 ns from 3.7 ns on. The code after a cell carry is held for two slots. Each run holds every carry type at one end of the band, and no run jumps across the band, because a jump of tens of megahertz moves the slow nodes again. The start band gets a third run through 126 to 129, which checks the middle of the band directly.

The script finds the zero crossings of the tank and fits one phase line to every window, with an exponential settling term. A carry kicks the tank's amplitude, and the frequency then settles with a time constant of about 0.5 ns, which the fit chooses once for the run from 0.4, 0.5 and 0.6 ns. A step is the fall in frequency between two adjacent windows. A carry kick is the jump, at the logic's edge, between the phase lines fitted before and after the change, given as the DCO's phase advance in picoseconds. Every step of a band is then derived from its carry type, interpolated in code between that type's two measured ends. The bands measured are those that the band search can pick for a target in 3.12 to 3.28 GHz (the half-way points to the neighbouring bands' mid-scale frequencies enclose part of the range).

Mismatch comes from `benches/dco_fine_bank.sp`, which drives the bank and its drivers alone with the tank's measured common mode and swing. It turns on one line at a time and takes each line's capacitance from the fundamental of the tank current. Ten seeds of the kit's mismatch give each line's change from nominal. Each change is turned into frequency with the band's own df/dC, taken from the oscillator over codes 0 to 16 and 239 to 248, and added to the derived nominal steps.

| Figure | Meaning |
|---|---|
| `bands` | number of covering bands |
| `step_min_khz`, `step_max_khz` | smallest and largest step over every code of every covering band, nominal |
| `carry_kick_max_ps` | largest kick over every measured single step |
| `landing_skew_max_ps` | largest spread of the lines' mid-supply crossings within one step |
| `middle_check_khz` | largest difference between the measured and derived steps 126 to 129 |
| `carry_mismatch_min_khz`, `carry_mismatch_max_khz` | cell carries over ten seeds in every covering band |
| `mismatch_step_min_khz`, `mismatch_step_max_khz` | every step over ten seeds in every covering band |
| `cpu_s` | CPU seconds of all the ngspice runs |

The model bench imports the script with `bbpll.spice.load_bench("dco_fine")` and calls `code_map(setting, coarse, codes)` for the frequency of fine codes in a band and `carry_kicks(setting, coarse)` for the kick of each carry type in picoseconds. Both reuse the two runs of the band.

## Results

Every figure below comes from the schematic, with the command `python3 benches/dco_fine.py --corner CORNER` (ten mismatch seeds, the kit's corner models, trap with a 1 ps maximum step). The steps are nominal, the mismatch rows come from the bank-alone runs scaled by each band's df/dC, and the CPU time is that of every ngspice run of the bench.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Covering bands | | 13 to 27 (15) | 12 to 23 (12) | 11 to 28 (18) |
| `step_min_khz` | at least 150 | 239.0 | 228.3 | 239.1 |
| `step_max_khz` | at most 400 | 399.4 | 322.5 | 450.3 |
| `carry_kick_max_ps` | at most 0.3 | 0.113 | 0.101 | 0.150 |
| `landing_skew_max_ps` | | 29.9 | 23.7 | 36.3 |
| `middle_check_khz` | | 19.0 | 32.6 | 18.4 |
| `carry_mismatch_min_khz` | at least 150 | 258.4 | 218.1 | 294.4 |
| `carry_mismatch_max_khz` | at most 400 | 428.5 | 334.6 | 474.7 |
| `mismatch_step_min_khz` | | 227.8 | 218.1 | 234.7 |
| `mismatch_step_max_khz` | | 428.5 | 336.2 | 474.7 |
| CPU | 900 s | 1005 s | 781 s | 1269 s |

The largest nominal steps are the cell carries at the top of the highest bands. The oscillator reads a cell carry at 1.1 to 1.2 unit steps (at tt, coarse 13: 365 kHz at 239 to 240 against about 300 kHz for the steps beside it), while the bank alone under a sine reads it at 0.96 units. Part of that excess can still be the carry's settling, which the 1.08 ns slots resolve to about 20 kHz (the middle check). The step limits are met at ss, met with no margin at tt, and missed at ff, where the cell carries of the top bands read 407 to 450 kHz. The carries under mismatch, which add the bank's spread to the nominal carry, miss 400 kHz at tt and ff.

The kicks are largest on the cell carries (up to 0.11 ps at tt and 0.15 ps at ff), where a cell line rises while four low lines fall about 30 ps earlier. An inv_2 rises more slowly than it falls, so the falling lines always land first.

The bench takes about 60 CPU-s a band, two runs of 13 to 14 ns at 2.2 to 2.6 CPU-s a nanosecond. The 15 bands of tt and the 18 bands of ff put it over the 900 CPU-s budget, and ss (12 bands) stays under it.

## Mismatch attempts

The major carries under mismatch were the first miss. Each attempt below is a bank-alone run (`python3 benches/dco_fine_mismatch.py --corner tt --seeds 10`, schematic, seeds 1 to 10), with the carries expressed at a 340 kHz unit step.

| Attempt | Change | Sigma of the carries | Range over 10 seeds |
|---|---|---|---|
| 1 | none (nfet_01v8 units 0.42/0.15 um) | 61.0 kHz | 151.5 to 478.0 kHz |
| 2 | swing of 0.50 V a side instead of 0.61 V, as a smaller tank swing would give | 56.8 kHz | 179.3 to 487.1 kHz |
| 3 | units of twice the width, which would need twice the tank capacitance | 28.1 kHz | 270.4 to 415.5 kHz |
| 4 | nfet_01v8_lvt units, adopted | 12.0 kHz | 296.6 to 360.6 kHz |

With the lvt units the spread of the carries is small, and the row now turns on the nominal cell carry at the top of the highest bands. The next step is to trim the cell against the low bits, for example with a stronger driver on every line or a cell of 15 units and a padding unit, and to measure the cell carry with longer windows at the top band.

## Running the benches

| Command | Runs |
|---|---|
| `python3 benches/dco_fine.py --corner tt` | every covering band, the middle check and ten mismatch seeds; run folders under build/runs/fine/tt |
| `python3 benches/dco_fine.py --corner tt --bands 16,17 --seeds 2` | chosen bands only, with fewer seeds, while you work on the bank |
| `python3 benches/dco_fine_mismatch.py --corner tt --fine-bank FILE` | the bank alone over ten seeds, with a trial netlist of the bank or of the drivers (`--drivers`) |
| `signoff sim signoff/pll.toml dco_fine --corner tt` | the bench as sign-off runs it |

To run the deck by hand, copy `benches/dco_fine.sp` into a folder, write `dco_fine_setup.inc` there with the `.include` lines of a corner header (`python3 -m bbpll.corners tt`), the leaf cells, the kit's standard cells and `circuits/dco_core.sp`, set the parameters, and run `ngspice -b dco_fine.sp`. It writes the tank and every bank line to `waves.txt`.
