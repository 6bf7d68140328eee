# Bias

The bias block sets the DCO tail current. A threshold reference makes 25 uA as VGS(xm1) over a 2 kohm/sq poly resistor (xrref, sky130_fd_pr__res_xhigh_po). The resistor's negative temperature coefficient cancels most of the fall of VGS with temperature, and the hot ss and cold ff corners pull the threshold and the temperature in opposite directions, so with the resistor at its nominal sheet resistance the current holds within 5% over the three corners (3.81, 4.00 and 4.13 mA at ss, tt and ff). The resistor's own corners move it much further (see Results). Five copies of xm1 (xm3) sink 100 uA from four diode-connected tail units (sky130_fd_pr__pfet_01v8, W = 5 um, L = 1 um), and `vbp` is their common gate. Every tail unit that shares `vbp` then carries about 25 uA.

A tail unit can't carry 100 uA (see `doc/failures/bias-tail-headroom.md`), so the tail in `dco_core` has 160 units on `vbp`, which give 4 mA.

## Ports

| Port | Direction | Function |
|---|---|---|
| `en` | input | CMOS level; high enables the block, low turns the tail off |
| `vbp` | output | gate of the tail units, about 0.42 V at tt; pulled to vdd when `en` is low |
| `vref` | output | gate of the NMOS reference mirror (VGS of xm1, about 0.71 V at tt); an nfet_01v8 of W = 8.5 um, L = 1 um with its gate on `vref` copies 25 uA; 0 V when `en` is low |
| `vdd`, `vss` | supply | 1.8 V and 0 |

`vref` is a gate voltage with about 40 kohm behind it, so only gates may load it.

## Start-up and enable

While `vref` is low, a weak inverter (xsp1 to xsp4, xsn) turns on xss, which drives the mirror current into xrref until `vref` passes the inverter's threshold. When `en` is low, the block pulls `vref`, nb and the start-up node to vss and `pg` and `vbp` to vdd, so no branch conducts.

## Results

The figures come from the schematic, run by `python3 benches/bias_check.py -j 2 --run-dir FOLDER` (deck written to the run folder as `bias_<corner>_160.sp`) at the sign-off corners, whose ss and ff headers carry the kit's high and low resistor and capacitor corners. The bench loads `vbp` with 160 tail units from vdd into a diode-connected stand-in for the pair (24 nfet_01v8_lvt of W = 5 um, L = 0.15 um, which hold the centre tap near 0.75 V) and 0.1 pF of estimated gate wiring. It ramps the supply over 10 us with `en` following it, drops `en` at 25 us and raises it at 35 us, both through 50 ohm with 100 ps edges.

| Corner | Tail current (mA) | Bias supply current (uA) | Bias power (mW) | vbp (V) | vref (V) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 4.00 | 146 | 0.26 | 0.42 | 0.71 |
| ss, 1.71 V, 125 C, high resistors | 3.34 | 121 | 0.21 | 0.45 | 0.67 |
| ff, 1.89 V, -40 C, low resistors | 4.89 | 179 | 0.34 | 0.43 | 0.74 |

| Corner | Tail within 2%, from the ramp's start (us) | Tail within 2% after `en` rises (us) | Tail under 1% after `en` falls (ns) | Supply current with `en` low (uA) |
|---|---|---|---|---|
| tt | 9.8 | 0.13 | 5 | 3.8 |
| ss | 9.8 | 0.16 | 6 | 0.5 |
| ff | 9.8 | 0.10 | 4 | 1.1 |

The tail follows the supply ramp and has settled by its end. The reference resistor sets the current, so the resistor corners move it by -17% at ss and +22% at ff. The same bench with the ss and ff headers set to nominal resistors and capacitors gives the 3.81 and 4.13 mA quoted above. The DCO's start-up gain at ss and its phase noise are judged with these currents by the DCO noise bench. The supply current with `en` low is the largest value in the 2 us before `en` rises, and it still decays there as the disabled nodes discharge, so it is a transient figure, not a leakage.

### Junction areas

Every MOSFET carries its drain and source areas and perimeters, computed as in the DCO core (0.29 um of diffusion beside the gate: `ad` = `as` = 0.29 W, `pd` = `ps` = 2 (W + 0.29)), and xm3 and xdiode carry `mult` beside `m`, so that the kit's mismatch model scales with their area. The same bench, run before and after that change at the three corners (schematic), gave the same operating point at every corner to the last printed digit. Only the transients moved:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Tail within 2% after `en` rises (us) | 0.122 | 0.126 | 0.150 | 0.155 | 0.099 | 0.101 |
| Supply current with `en` low (uA) | 3.05 | 3.79 | 0.66 | 0.51 | 3.09 | 1.08 |
| Tail current with `en` low (uA) | 0.09 | 0.14 | 0.11 | 0.01 | 0.40 | 0.64 |

The DCO noise bench after the change (`signoff sim signoff/pll.toml dco_noise --corner tt`, schematic, estimates) gave a start-up gain of 3.39 and -117.3 dBc/Hz at 1 MHz, with the bias block's part at -121.85 dBc/Hz, the same as before to the last digit. The loop bench after the change (`signoff sim signoff/pll.toml loop --corner C`, schematic) gave every figure at tt as before. At ss the detector threshold in the loop moved from -0.37 to -0.35 ps and the mean phase error after the 8 ps step from 0.39 to 0.37 ps, with the same held code and start.
