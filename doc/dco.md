# LC oscillator

The oscillator is an NMOS cross-coupled pair on an LC tank, fed from a PMOS tail into the coil's centre tap. The tank holds a fixed thin-oxide MOS capacitor, a 5-bit coarse bank of switched MIM capacitors and a fine bank of switched MOS capacitors with 15 unary cells and 4 binary bits. The coil stays outside the drawn core as a pi model. The core is drawn (`doc/dco_layout.md`), and every sign-off bench simulates its extracted netlist; the section Drawn core gives the sign-off figures on it beside the schematic's. The other sections come from schematic runs, which say whether they carry the wire estimates (Wire estimates, below); the tables without that note come from the tank before them.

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
| Tail gate filter | res_xhigh_po 0.35 x 134 um (about 1 Mohm), pfet_01v8 W = L = 5 um, m = 90, gate on `vbpf`, source, drain and body at the supply (about 16 pF) | corner near 10 kHz, so that the bias block's flicker noise does not reach the tail (`doc/failures/dco-filter-gate.md`) |
| Fixed capacitor | nfet_01v8_lvt W = 4 um, L = 0.25 um, m = 148 a side, gate on the tank, each gate strapped at both ends | about 1.21 pF a side (8.19 fF a finger at tt, 5 % more a micron of width than 1 um fingers); 172 fingers carried the wire estimates, and 148 the extracted wiring, which was about 180 fF a side more; fewer, wider fingers have fewer poly ends and contacts |
| Coarse unit | two cap_mim_m3_1 of 2.9 x 2.9 um (18.6 fF), nfet_01v8 switch W = 6.4 um | 15.3 fF a side change a unit at tt; the step of the top band stays near 0.52% at ss (`doc/failures/dco-coarse-unit.md`) |
| Coarse bias | res_xhigh_po 0.35 x 20 um on each switch node, minimum inverter a bit | 150 kohm at 27 C, about 110 kohm at 125 C |
| Fine cell | 16 nfet_01v8_lvt units of W = 0.42 um, L = 0.15 um a side, source and drain on the tank, gate on the line | 15 cells carry the top four bits of the code, so one code step never swaps more than one cell against the low bits; an on unit stays in strong inversion at the tank's peak |
| Fine low bits | 8, 4, 2 and 1 of the same unit, with gate padding to a cell's load | every line carries a cell's gate load, so every driver lands together |
| Coil | 2.25 nH differential, series loss for `coil_q` at 3.2 GHz, 30 fF shunt at each end | sets a fine step near 280 kHz at 3.2 GHz with the fine unit above; at a given frequency the step is in proportion to the inductance |

The coil is two equal halves coupled with k = 0.5, and the centre tap is their midpoint. The differential inductance is 2.25 nH and each half carries half of the series resistance R = 2 pi (3.2 GHz) L / `coil_q`. A tail current into the tap sees the uncoupled part of each half, so the even-mode resonance lies well above the second harmonic. Each coarse bit is 2^k units through `m` and `mult` on the kit devices, and shares one pair of bias resistors and one minimum inverter. `mult` is set beside `m` on every kit device so that the mismatch models scale with the device's area.

The fixed capacitor is a gate-on-tank nfet_01v8_lvt with source, drain and body at vss. It is inverted over most of the swing, but it drops towards depletion at the trough. The kit models are quasi-static, so the channel and gate resistance of the fixed capacitor and of the fine units are not simulated. A 4 um finger strapped at both ends has about 64 ohm of effective gate resistance (48 ohm a square, W / 12 L), which alone gives a Q near 90 at 3.3 GHz; the channel, contacted on both sides, gives a Q of 80 to 120 whatever the width, so the estimated Q of the fixed capacitor is near 50. That is about 0.6 mS a side of loss that no bench simulates, against 4.5 to 5.6 mS of simulated loss, so the start-up gain at ss would fall from 2.37 to about 2.2 if it were counted.

## Wire estimates

The drawn core adds wiring capacitance that the kit's device models leave out, so every schematic run carries an estimate on each node before the core is drawn. The estimates are ideal capacitors, which LVS refuses, so they are kept out of `circuits/dco_core.sp`, `coarse_bank.sp` and `fine_bank.sp` and stand as subcircuits in `circuits/dco_wires.sp`. Each value comes from the area and perimeter capacitances to substrate in the extraction section of the kit's Magic technology file (`sky130A.tech`) over the floorplan of the drawn core: 8 um met4 tank rails at |x| = 36 to 44 um, about 165 um of stack, and control lines that leave on met2 at the bottom edge.

| Node | Estimate | Reason |
|---|---|---|
| `tankp`, `tankn`: fixed capacitor | 48 fF a side | 172 fingers gated at both ends, poly end, poly, li and met1 straps, about 0.14 fF a finger end |
| `tankp`, `tankn`: rail | 24 fF a side | met4 8 x 165 um, 11 fF of area (8.4 aF/um2) and 13 fF of edge (37 aF/um) |
| `tankp`, `tankn`: pair | 11 fF a side | drain stripes and the gate strap that crosses to the other side, met2 about 80 x 1 um |
| `tankp`, `tankn`: fine bank | 16 fF a side | source and drain stripes of 255 units and their straps to the rail |
| `tankp`, `tankn`: coarse MIM tops | 12 fF a side | met4 from the rail to 31 top plates, about 124 um2 and 250 um of edge |
| `tankp` to `tankn` | 4 fF, 8 fF a side in the differential mode | the pair's crossing gate straps and the mirrored straps that meet at the axis |
| Coarse switch nodes `a` and `b` of each bit | 1.2 fF a unit on each (19.2 fF on bit 4's) | MIM bottom plate on met3, 3.2 x 3.2 um (0.13 fF of area, 0.52 fF of edge), its via stack and met2 to the switch's drain (0.35 fF), neighbours (0.2 fF) |
| `fcell14..0`, `fine3..0` | 17 fF each | met2 from the bottom edge across both halves, about 90 um (7 fF), side coupling in the line bus (7 fF) and 32 gate contacts (3 fF) |
| `ct` | 40 fF | tail drain stripes between the supply's, and the strap to the coil's tap at the top edge |
| `vbpf` | 30 fF | tail gate straps of 160 fingers and the run to the filter capacitor |

The tank carries 111 fF a side to vss and the 4 fF between the sides, 119 fF a side in all, against the 20 fF a side of the schematic before. The switch nodes add 24 fF a side to the coarse bank with every bit off, through the MIM capacitors, and almost nothing with every bit on. The fixed capacitor gave up 68 fF a side at tt (755 units of 1 um made 1476 fF, 172 fingers of 4 um make 1408 fF), so the small-signal tally adds a net 55 fF a side at coarse 0 and 31 fF at coarse 31. Against the schematic before, the coarse bench's frequencies at fine 128 give a net +62 and +41 fF a side at tt and +56 and +35 fF at ff, because the MOS part of the tank counts less over the swing. At ff, the corner that binds the band-search rows, both keep about 57 fF of margin a side (Coarse tuning, below).

### Where a bench takes dco_core from

Every bench that holds the core calls `bbpll.spice.core(setting)` once, which looks at the sign-off netlist (`$SIGNOFF_NETLIST`) and chooses one of three sources.

| State | Netlist holds | Bench simulates |
|---|---|---|
| `dco_core` is not a sign-off cell | the banks, no `dco_core` | a copy of the schematic with the estimates, `dco_core_wired.sp` in the run folder |
| `dco_core` is a cell with a layout | its extraction (no `coarse_bank` instance inside) | the extraction as it is, with no estimates |
| `dco_core` is a cell, run with `signoff sim ... --schematic` | its schematic | the copy with the estimates, as in the first state |

The copy renames `dco_core`, `coarse_bank` and `coarse_bit` to `dco_core_wired`, `coarse_bank_wired` and `coarse_bit_wired`, because ngspice keeps the first of two subcircuits of one name, and attaches `dco_core_wires` inside `dco_core_wired` and `coarse_bit_wires` inside each `coarse_bit_wired`. `bbpll.spice.with_core` puts the chosen name on a deck's `xcore` instance and names the probed and preset inner nodes for the simulator: a flat extraction calls `xcore.xcoarse.xbit0.a` `xcore.xcoarse_xbit0_a`. A node that the extraction lacks stops the bench with an error. In an extraction the noise bench finds the pair, tail and filter devices by their model and nets, sums the pair's and tail's operating-point figures over their fingers, and groups the noise sources as in the schematic. The tally script treats an extracted core as one element. The fine bench's bank-alone runs use the schematic `fine_bank` in every state.

## Drawn core

The extracted core has 148 fixed-capacitor fingers a side: the first drawing, with 172, put coarse 0 at fine 128 near 3.23 GHz at ff, below the band search's 3.2833 GHz, because its tank carried about 180 fF a side more than the wire estimates (`doc/dco_layout.md` gives the extracted capacitance of every node against its estimate). The table sets the sign-off figures on the extracted layout beside those of the schematic before the estimates (755 fixed units of 1 um, 20 fF of wiring a side), which come from the clean-clone sign-off of commit f4e71ca. The extracted figures come from `signoff run signoff/pll.toml` in the clean-clone `.ci/run` of commit ef1087b on 23 December 2026, with `dco_core` simulated from `build/extracted/dco_core_merged.spice` (`make extract`: Magic's extraction with its parallel fingers merged) and every other block from its schematic.

| Figure | Limit | Schematic tt / ss / ff | Extracted layout tt / ss / ff |
|---|---|---|---|
| Highest frequency, coarse 0 fine 0 (GHz) | at least 3.28 | 3.4645 / 3.4661 / 3.4166 | 3.4054 / 3.4031 / 3.3650 |
| Lowest frequency, coarse 31 fine 255 (GHz) | at most 3.12 | 3.0540 / 2.9849 / 3.0735 | 3.0178 / 2.9486 / 3.0411 |
| Coarse 0 at fine 128 (GHz) | above 3.2833 | 3.42377 / 3.42615 / 3.37733 | 3.36685 / 3.36524 / 3.32756 |
| Coarse 31 at fine 128 (GHz) | below 3.1169 | 3.08374 / 3.01276 / 3.10330 | 3.04655 / 2.97531 / 3.07004 |
| Largest coarse step (%) | at most 0.6 | 0.3772 / 0.4640 / 0.3050 | 0.4677 / 0.5694 / 0.3810 |
| Least band overlap (steps) | at least 0.5 | 5.11 / 3.72 / 6.41 | 3.42 / 2.54 / 4.36 |
| Smallest fine step (kHz) | at least 150 | 229.6 / 227.7 / 229.9 | 228.4 / 230.5 / 237.6 |
| Largest fine step (kHz) | at most 400 | 308.8 / 306.2 / 323.9 | 309.5 / 296.8 / 325.5 |
| Carry steps over 10 mismatch seeds (kHz) | 150 to 400 | 232.2 to 330.0 / 228.2 to 314.9 / 253.3 to 336.7 | 219.1 to 330.5 / 223.6 to 300.5 / 256.6 to 342.2 |
| Largest carry kick (ps) | at most 0.3 | 0.014 / 0.008 / 0.033 | 0.060 / 0.038 / 0.099 |
| Start-up loop gain | at least 2 | 3.39 / 2.37 / 4.16 | 3.34 / 2.35 / 4.13 |
| Phase noise at 1 MHz, estimate (dBc/Hz) | at most -105 | -117.3 / -117.4 / -115.0 | -119.8 / -118.4 / -119.6 |
| CPU of dco_coarse, dco_fine, dco_noise (min) | | 4.2, 3.0, 4.8 at tt | 3.0, 2.5, 4.3 at tt |

The band-search rows keep 44 and 47 MHz at ff, the corner that binds them, which is about 53 and 57 fF a side. The largest coarse step grew by about a fifth, because the fixed capacitor is smaller and each MIM unit's plates couple through the drawn wiring (about 3.8 fF a unit on each switch node against the 1.2 fF estimated); it stays under 0.6 % with 5 % to spare at ss. The fine steps hardly move, since the fine unit and the coil set them. The carry kick rose with the fine lines' wiring but stays a third of its limit. The phase noise improved by 1 to 4.6 dB because the tail gate filter now works (`doc/failures/dco-filter-gate.md`), not because of the layout. The phase noise is an estimate from simulated sensitivities and device noise.

The loop's gains were set for a fine step near 285 kHz, and the extracted steps lie where the schematic's did, so the gains stand. The loop bench checks them on the extracted core itself: its model, which steps through the fine map that the loop's own deck measures, agrees with the transistors within 1.06, 3.58 and 0.98 % of the step at tt, ss and ff.

The merged netlist runs about 6 times faster than Magic's flat one, which holds a device for every finger. Merging reads about 0.4 % lower in frequency, because Magic puts each fine cell's whole tank-side diffusion on one finger, behind that finger's source resistance, where the merge spreads it over the fingers as the schematic does (`doc/failures/dco-drawn-lumped-junction.md`).

## Tank tally

The tally comes from `benches/dco_tally.py` (tt, schematic with the wire estimates, for example `python3 benches/dco_tally.py --corner tt --coarse 0 --fine 0 --freq 3.4085e9 --folder FOLDER`). Each element is driven alone by a differential AC source at the oscillator's DC common mode (0.750 V), at 3.409 GHz for coarse 0, fine 0 and at 3.029 GHz for coarse 31, fine 255, the frequencies of the coarse bench at tt. The table gives its capacitance and conductance a side. The coil row is its shunt capacitance, with the part that the series resistance adds at that frequency.

| Element | C a side (fF), coarse 0 fine 0 | C a side (fF), coarse 31 fine 255 | G a side (mS), coarse 0 / 31 |
|---|---|---|---|
| Pair (cross-coupled, with Miller) | 225 | 225 | 0.85 (own gds) |
| Fixed MOS | 1408 | 1408 | 0.04 / 0.03 |
| Wire estimates on the tank | 119 | 119 | 0 |
| Coil shunts | 44 | 52 | 3.52 / 4.45 |
| Two cml2cmos inputs | 12 | 13 | 0.08 |
| Coarse bank, with its switch-node estimates | 126 (all off) | 576 (all on) | 0.02 / 0.21 |
| Fine bank | 139 (all off) | 234 (all on) | 0.00 / 0.01 |
| Total | 2074 | 2629 | |

These small-signal totals lie about 7 % above the large-signal tank capacitance that the coarse bench's frequencies give with 2.25 nH (1938 and 2455 fF a side), because the MOS capacitors lose capacitance at the trough of the swing.

## Coarse tuning

`benches/dco_coarse.py` runs the deck `benches/dco_coarse.sp` once for all its code pairs, in one ngspice. The deck holds the oscillator with its real `bias` block, the coil, and `bank_drivers` fed from DC sources at the codes. Two cml2cmos instances load the tank. The ADC buffer drives a kit clkbuf_8 and 50 fF, and the divider buffer drives the first stage of `div32`, which is the divider's whole clock input. Each run starts the tank near its swing, runs 1.6 ns with trap at a 2 ps maximum step, and fits the frequency of each cycle from 0.3 ns with a settling f - a·exp(-t/τ). Each zero crossing of the tank is the root of the cubic through the two samples on either side, because a straight line between samples 2 ps apart misplaces it with the tank's shape. A run fails if the fit's residual passes 50 kHz, if it moves the frequency more than 0.2 % from the last cycle, or if τ sits at the end of its range (`doc/failures/cpu-coarse-settling.md`). You can run the deck by hand in a folder that holds the `dco_coarse.inc` the script writes (corner header, kit cells, leaf cells and `dco_core`), after setting the codes on its `.param` line. The option `--hand COARSE,FINE` writes such a folder and prints the command, which starts ngspice in the kit's HSPICE compatibility mode.

The bench runs every coarse code at fine 0 and 255, and codes 0, 1, 15, 16 and 31 at fine 128 as well, 69 runs a corner. It prints these figures.

| Figure | Definition | Limit |
|---|---|---|
| `f_high_ghz` | coarse 0, fine 0 | at least 3.28 GHz |
| `f_low_ghz` | coarse 31, fine 255 | at most 3.12 GHz |
| `coarse_step_max_pct` | largest f(k) / f(k+1) - 1 over every pair of adjacent codes, at fine 0 and 255 (and 128 where both codes were run) | at most 0.6% |
| `overlap_min_steps` | least f(k+1, fine 0) - f(k, fine 255), over the larger of the pair's two end steps | at least 0.5 |

The step is largest at fine 0, where the tank holds the least capacitance, so it is not taken at mid-scale alone.

### Results

The figures come from `signoff sim signoff/pll.toml dco_coarse --corner CORNER --out FOLDER` (schematic with the wire estimates, the fixed capacitor of 172 fingers of 4 um, the 2.25 nH coil, the drivers written with `m`, 2 ps step), run on 23 December 2026 with two to four simulations on 8 cores. The tt run came before the tail gate filter's fix (`doc/failures/dco-filter-gate.md`); at ff, run before and after it, no frequency moved by more than 0.1 MHz. The ss and ff corners use the kit's high and low resistor and capacitor corners, as the sign-off corners do.

| Figure | Limit | tt (1.8 V, 27 C) | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) |
|---|---|---|---|---|
| Highest frequency (GHz) | at least 3.28 | 3.4085 | 3.4038 | 3.3680 |
| Lowest frequency (GHz) | at most 3.12 | 3.0285 | 2.9580 | 3.0511 |
| Largest coarse step (%) | at most 0.6 | 0.3480 | 0.4302 | 0.2792 |
| Smallest coarse step (%) | none | 0.2834 | 0.3435 | 0.2313 |
| Least overlap (coarse steps) | at least 0.5 | 5.4054 | 3.9201 | 6.8727 |
| Coarse 0 and 31 at fine 128 (GHz) | above 3.2833 and below 3.1169 | 3.36987 and 3.05747 | 3.36600 and 2.98502 | 3.33036 and 3.08020 |
| Margin of coarse 0 at fine 128 (MHz, fF a side) | | 86.6, 106 | 82.7, 101 | 47.1, 59 |
| Margin of coarse 31 at fine 128 (MHz, fF a side) | | 59.4, 91 | 131.9, 209 | 36.7, 56 |
| CPU time of the sweep (s) | | 143.8 | 120.2 | 120.8 |

A margin in fF is the capacitance a side, C = 2 / ((2 pi f)^2 L) with L = 2.25 nH, that the extracted core may add (coarse 0) or lack (coarse 31) before its row fails. The ff corner binds both rows, and the fixed capacitor's 172 fingers leave them 59 and 56 fF. Before the wire estimates, with 755 fixed units of 1 um and 20 fF of estimate a side, the same bench gave 3.4645, 3.0540, 0.3772 %, 5.1055 steps and 3.42377 and 3.08374 GHz at tt, 3.4661, 2.9849, 0.4640 %, 3.7245 steps and 3.42615 and 3.01276 GHz at ss, and 3.4166, 3.0735, 0.3050 %, 6.4061 steps and 3.37733 and 3.10330 GHz at ff, which left the ff rows 115 and 20 fF.

### Time step

The time-step comparison was made on the tank before the wire estimates. The first table compares the coarse bench's figures in the clean-clone sign-off run of 23 December 2026 (1 ps step, crossings by straight lines) with the 2 ps runs of that tank (cubic crossings). The middle columns take the 1 ps run's stored waves through the present script, so they differ from the 2 ps runs by the step alone. Trap lowers every frequency by (ωh)²/12, about 0.003 to 0.004 % at 1 ps and 0.012 to 0.016 % at 2 ps over the range, and the 2 ps runs read 0.009 to 0.012 % below the 1 ps ones at every code of every corner. The largest step moves by at most 0.0002 percentage points and the least overlap by at most 0.006 steps.

| Figure | tt 1 ps, sign-off | tt 1 ps, present script | tt 2 ps | ss 1 ps, sign-off | ss 1 ps, present script | ss 2 ps | ff 1 ps, sign-off | ff 1 ps, present script | ff 2 ps |
|---|---|---|---|---|---|---|---|---|---|
| Highest frequency (GHz) | 3.4649 | 3.4649 | 3.4645 | 3.4665 | 3.4665 | 3.4661 | 3.4169 | 3.4169 | 3.4166 |
| Lowest frequency (GHz) | 3.0543 | 3.0543 | 3.0540 | 2.9851 | 2.9851 | 2.9849 | 3.0738 | 3.0738 | 3.0735 |
| Largest coarse step (%) | 0.3773 | 0.3774 | 0.3772 | 0.4639 | 0.4641 | 0.4640 | 0.3048 | 0.3049 | 0.3050 |
| Least overlap (steps) | 5.1020 | 5.1053 | 5.1055 | 3.7244 | 3.7246 | 3.7245 | 6.4118 | 6.4076 | 6.4061 |
| Coarse 0, fine 128 (GHz) | 3.42409 | 3.42412 | 3.42377 | 3.42654 | 3.42654 | 3.42615 | 3.37768 | 3.37767 | 3.37733 |
| Coarse 31, fine 128 (GHz) | 3.08401 | 3.08402 | 3.08374 | 3.01303 | 3.01303 | 3.01276 | 3.10360 | 3.10358 | 3.10330 |
| CPU (s) | 630.3 | | 275.7 | 618.1 | | 377.7 | 660.2 | | 377.6 |

The fine bench ran at both steps with the present script, the 2 ps runs under `signoff sim signoff/pll.toml dco_fine --corner CORNER --out FOLDER` and the 1 ps runs as `python3 benches/dco_fine.py --corner CORNER --step 1 --folder FOLDER`, with the same corner header. The sign-off run of 23 December 2026 took the same runs at 1 ps with the earlier fit, which read the first step of a run from the tank's start and held code 15 for one slot.

| Figure | Limit | tt 1 ps, sign-off | tt 1 ps | tt 2 ps | ss 1 ps, sign-off | ss 1 ps | ss 2 ps | ff 1 ps, sign-off | ff 1 ps | ff 2 ps |
|---|---|---|---|---|---|---|---|---|---|---|
| `step_min_khz` | at least 150 | 231.84 | 232.67 | 229.57 | 216.23 | 225.80 | 227.72 | 219.61 | 234.42 | 230.17 |
| `step_max_khz` | at most 400 | 328.10 | 309.71 | 308.88 | 289.64 | 303.07 | 306.20 | 361.64 | 335.95 | 323.80 |
| `carry_kick_max_ps` | at most 0.3 | 0.0157 | 0.0133 | 0.0144 | 0.0130 | 0.0113 | 0.0084 | 0.0339 | 0.0293 | 0.0334 |
| `carry_mismatch_min_khz` | at least 150 | 228.58 | 233.40 | 232.24 | 205.05 | 228.55 | 228.17 | 249.58 | 256.85 | 253.37 |
| `carry_mismatch_max_khz` | at most 400 | 349.27 | 330.89 | 330.05 | 309.65 | 319.89 | 314.89 | 370.41 | 352.48 | 336.63 |
| CPU (s) | | 458 | 548 | 275 | 462 | 396 | 285 | 500 | 382 | 273 |

With the present script the two steps agree within 5 kHz at tt and ss. At ff the low run of coarse 10 chose a settling time constant of 0.4 ns at 2 ps and 0.5 ns at 1 ps, whose residuals differ by 5 %, and its cell carry 15 to 16 read 317.8 against 336.0 kHz. Taken at the same time constant, the two steps give 317.8 and 318.3 kHz (0.4 ns) or 334.7 and 336.0 kHz (0.5 ns), so the difference is the fit's choice and not the step. The design failure notes on the fine bench's first window and on its buffer level give the causes of the earlier fit's errors.

The CPU times depend on the load. The sign-off run had eight simulations at once, and the 2 ps runs had seven to nine. Runs started together on the same machine compare the steps directly. The coarse bench over codes 0 to 7 (18 runs, `python3 benches/dco_coarse.py --corner tt --codes 0,7 --step 1` and `--step 2`) took 127.7 against 70.4 CPU-s, one low chain of the fine bench (ff, coarse 29) 84.6 against 39.3 CPU-s, and the whole fine bench at tt 548 against 275 CPU-s.

![Coarse bands](img/dco_coarse_tuning.png)

The plot shows every band from fine 0 to fine 255 at each corner, with the output range of 3.12 to 3.28 GHz shaded. `tools/plot_dco_coarse.py` makes it from the `dco_coarse_CORNER.csv` of each corner in the clean-clone sign-off run of 23 December 2026 (schematic, the drivers written with `m`), whose figures are in the README.

The table gives the five bands that the bench also runs at fine 128, from the runs of the results above (schematic with the wire estimates).

| Corner | Coarse | Fine 0 (GHz) | Fine 128 (GHz) | Fine 255 (GHz) |
|---|---|---|---|---|
| tt | 0 | 3.40854 | 3.36987 | 3.33266 |
| tt | 1 | 3.39671 | 3.35844 | 3.32156 |
| tt | 15 | 3.24229 | 3.20827 | 3.17547 |
| tt | 16 | 3.23186 | 3.19812 | 3.16556 |
| tt | 31 | 3.08738 | 3.05747 | 3.02855 |
| ss | 0 | 3.40376 | 3.36600 | 3.32950 |
| ss | 1 | 3.38927 | 3.35186 | 3.31573 |
| ss | 15 | 3.19965 | 3.16705 | 3.13553 |
| ss | 16 | 3.18662 | 3.15434 | 3.12312 |
| ss | 31 | 3.01297 | 2.98502 | 2.95800 |
| ff | 0 | 3.36798 | 3.33036 | 3.29417 |
| ff | 1 | 3.35861 | 3.32127 | 3.28535 |
| ff | 15 | 3.23550 | 3.20189 | 3.16952 |
| ff | 16 | 3.22749 | 3.19409 | 3.16193 |
| ff | 31 | 3.11029 | 3.08020 | 3.05114 |

## Start-up gain

`benches/dco_tally.py` computes the small-signal loop gain at the DC operating point and at the frequency that the coarse bench gives for that corner and code. The pair is measured twice, cross-coupled and with its gates held at AC ground. The difference of the two conductances is gm, and the second gives the pair's own output loss. The gain is gm divided by the sum of every loss a side, which is the coil, the coarse bank (switches on and off units through their bias resistors), the fine bank, the fixed capacitor, both cml2cmos inputs and the pair's gds.

| Corner | Coarse 0 | Coarse 31 |
|---|---|---|
| tt, with the wire estimates | 4.51 | 3.74 |
| tt, before them | 4.61 | 3.78 |
| ss, before them | 3.40 | 2.55 |

These gains come from `benches/dco_tally.py` at fine 128 (for example `python3 benches/dco_tally.py --corner ss --coarse 31 --fine 128 --freq 3.0132e9`), with the pair biased at its DC common mode of about 0.75 V. The smaller coil lowers the tank's parallel resistance, so the gains fell by about a tenth from the first tank's 5.08 / 4.10 at tt and 3.80 / 2.78 at ss. The oscillating tank sits near 0.6 V at ss, where the pair has less gm, so the ss figures are optimistic. The sign-off figure comes from the `dco_noise` bench, whose start-up step gave 4.07 / 3.39 at tt, 3.11 / 2.37 at ss and 4.67 / 4.16 at ff with this tank (`signoff sim signoff/pll.toml dco_noise --corner CORNER`, from the bench's log, since the bench then timed out in its ISF run on a loaded machine). With the wire estimates and the tail gate filter's fix, the bench gave 3.07 / 2.37 at ss (`signoff sim signoff/pll.toml dco_noise --corner ss --out FOLDER`).

## Fine bank and noise

The fine bank's steps, carries and mismatch are described in `doc/dco_fine.md`, and the phase noise and start-up figures of sign-off in `doc/dco_noise.md`.

## Running the benches

| Command | Runs | CPU time |
|---|---|---|
| `python3 benches/dco_coarse.py --corner tt` | every coarse band at fine 0 and 255, 69 runs in one ngspice at a 2 ps step | 276 to 378 CPU-s a corner under `signoff sim` with seven to nine simulations at once |
| `python3 benches/dco_coarse.py --corner tt --step 1` | the same at a 1 ps step | 618 to 660 CPU-s a corner in the clean-clone sign-off run of 23 December 2026, eight simulations at once |
| `python3 benches/dco_coarse.py --corner ss --codes 0,1` | coarse codes 0 and 1 only | about a tenth of the sweep |
| `python3 benches/dco_coarse.py --corner tt --hand 16,128` | writes one run folder for a run by hand | none |
| `python3 benches/dco_tune.py --corners tt,ss,ff --coarse 0,16,31 --fine 0,128,255 --stop 10` | frequency, swing and current at chosen codes, all codes of a corner in one ngspice run of the coarse deck | 47 CPU-s for one 4 ns run at tt on a loaded machine |
| `python3 benches/dco_tally.py --corner ss --coarse 31 --fine 128 --freq 3.0132e9 --folder FOLDER` | tank tally and start-up gain | a few seconds |
| `python3 tools/plot_dco_coarse.py RUN/tt/dco_coarse_tt.csv RUN/ss/dco_coarse_ss.csv RUN/ff/dco_coarse_ff.csv` | the tuning plot | none |

Run folders are under `build/runs/` unless `--folder` names another. Every run starts ngspice in the kit's HSPICE compatibility mode, as sign-off does.
