# Bias

The bias block sets the DCO tail current. A threshold reference makes 25 uA as VGS(xm1) over a 2 kohm/sq poly resistor (xrref, sky130_fd_pr__res_xhigh_po). The resistor's negative temperature coefficient cancels most of the fall of VGS with temperature, and the hot ss and cold ff corners pull the threshold and the temperature in opposite directions, so the current holds within 5% over the three corners. Five copies of xm1 (xm3) sink 100 uA from four diode-connected tail units (sky130_fd_pr__pfet_01v8, W = 5 um, L = 1 um), and `vbp` is their common gate. Every tail unit that shares `vbp` then carries about 25 uA.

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

The figures come from the schematic, run by `python3 benches/bias_check.py` (deck written to the run folder as `bias_<corner>_160.sp`). The bench loads `vbp` with 160 tail units from vdd into a diode-connected stand-in for the pair (24 nfet_01v8_lvt of W = 5 um, L = 0.15 um, which hold the centre tap near 0.75 V) and 0.1 pF of estimated gate wiring. It ramps the supply over 10 us with `en` following it, drops `en` at 25 us and raises it at 35 us, both through 50 ohm with 100 ps edges.

| Corner | Tail current (mA) | Bias supply current (uA) | Bias power (mW) | vbp (V) | vref (V) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 4.00 | 146 | 0.26 | 0.42 | 0.71 |
| ss, 1.71 V, 125 C | 3.81 | 139 | 0.24 | 0.42 | 0.69 |
| ff, 1.89 V, -40 C | 4.13 | 151 | 0.28 | 0.46 | 0.73 |

| Corner | Tail within 2%, from the ramp's start (us) | Tail within 2% after `en` rises (us) | Tail under 1% after `en` falls (ns) | Supply current with `en` low (uA) |
|---|---|---|---|---|
| tt | 9.8 | 0.12 | 5 | 3.1 |
| ss | 9.9 | 0.14 | 6 | 0.7 |
| ff | 9.7 | 0.11 | 4 | 4.5 |

The tail follows the supply ramp and has settled by its end. The project's corners keep the resistors at their nominal sheet resistance. At tt devices with the kit's resistor corners (an .op of the same load with `.lib ... hh` and `.lib ... ll`), the tail current is 3.47 mA (hh) and 4.70 mA (ll), so the resistor's own spread of ±15% moves the current by -13% and +18%.
