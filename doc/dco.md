# LC oscillator

The oscillator is an NMOS cross-coupled pair on an LC tank, fed from a PMOS tail into the coil's centre tap. The tank holds a fixed thin-oxide MOS capacitor, a 5-bit coarse bank of switched MIM capacitors and an 8-bit fine bank of switched MOS capacitors. The coil stays outside the drawn core as a pi model. Every figure below comes from the schematic.

## Ports

| Block | Ports |
|---|---|
| `dco_core` | tankp tankn ct vbp coarse4..0 fine7..0 vdd vss |
| `coarse_bank` | tankp tankn coarse4..0 vdd vss |
| `fine_bank` | tankp tankn fine7..0 vdd vss |
| `coil` | tankp tankn ct vss |

A bank bit high switches its capacitor on, which lowers the frequency. The top level drives each bit through one sky130_fd_sc_hd__inv_2.

## Sizes

| Part | Device | Reason |
|---|---|---|
| Pair | nfet_01v8_lvt W = 5 um, L = 0.18 um, m = 16 a side | 2 mA a side near 0.75 V common mode, gm 20.6 mS at tt and 16.8 mS at ss, start-up gain of at least 2.9 at ss |
| Tail | pfet_01v8 W = 5 um, L = 1 um, m = 160 | 4 mA at 25 uA a unit from the bias block; one unit leaves saturation above about 30 uA with 1.1 V across it |
| Fixed capacitor | nfet_01v8_lvt W = 1 um, L = 0.25 um, m = 610 a side, gate on the tank | 1.19 pF a side, short L and narrow fingers to keep channel and gate resistance low |
| Coarse unit | two cap_mim_m3_1 of 3.23 x 3.23 um (23 fF), nfet_01v8 switch W = 6.4 um | 18 fF a side change a unit, 0.45 mS of bank loss a side at ss with every bit on |
| Coarse bias | res_xhigh_po 0.35 x 20 um on each switch node, minimum inverter a bit | 150 kohm at 27 C, about 110 kohm at 125 C |
| Fine unit | nfet_01v8 W = 0.42 um, L = 0.15 um, source and drain on the tank, gate on the bit | smallest device, about 0.35 fF a side change over the swing |
| Coil | 2.5 nH differential, series loss for `coil_q` at 3.2 GHz, 30 fF shunt at each end | sets a fine step near 300 kHz with the fine unit above |

The coil is two equal halves coupled with k = 0.5, and the centre tap is their midpoint. The differential inductance is 2.5 nH and each half carries half of the series resistance R = 2 pi (3.2 GHz) L / `coil_q`. A tail current into the tap sees the uncoupled part of each half, so the even-mode resonance lies well above the second harmonic. Each coarse bit is 2^k units through `m` and `mult` on the kit devices, and shares one pair of bias resistors and one minimum inverter. `mult` is set beside `m` on every kit device so that the mismatch models scale with the device's area.

The fixed capacitor is a gate-on-tank nfet_01v8_lvt with source, drain and body at vss. It is inverted over most of the swing, but it drops towards depletion at the trough (about 1.0 fF against 2.1 fF a unit between 0.1 and 1.3 V). The kit models are quasi-static, so the channel and gate resistance of the fixed capacitor and of the fine units are not simulated. With 1 um fingers and L = 0.25 um the estimated Q of the fixed capacitor is above 100.

## Tank tally

The tally comes from `benches/dco_tally.py` (tt, schematic). Each element is driven alone by a differential AC source at the oscillator's DC common mode (0.749 V), and the table gives its capacitance and conductance a side. The coil row is its shunt capacitance, with about 12 fF that the series resistance adds at this frequency.

| Element | C a side (fF), coarse 0 fine 0 | C a side (fF), coarse 31 fine 255 | G a side (mS), coarse 0 / 31 |
|---|---|---|---|
| Pair (cross-coupled, with Miller) | 225 | 225 | 0.85 (own gds) |
| Fixed MOS | 1192 | 1192 | 0.04 / 0.03 |
| Wire estimate | 20 | 20 | 0 |
| Coil shunts | 42 | 53 | 3.04 / 4.23 |
| Two cml2cmos inputs | 12 | 13 | 0.08 |
| Coarse bank | 105 (all off) | 708 (all on) | 0.03 / 0.35 |
| Fine bank | 164 (all off) | 274 (all on) | 0.01 |
| Total | 1761 | 2484 | |

These small-signal totals are about 5% above the large-signal tank capacitance that the transient frequency gives with 2.5 nH (1724 fF at coarse 0, fine 128), because the MOS capacitors lose capacitance at the trough of the swing.

## Tuning

The frequencies come from `benches/dco_tune.py` (schematic, 10 ns from an .ic kick, trap, 1 ps maximum step, frequency over the last 4 ns). The tail is biased by the real `bias` block, and the core current below includes the bias. The tank is loaded with two cml2cmos instances, one into a clkbuf_8 input and 50 fF, the other into a clkbuf_4 input as an estimate of the divider's clock. The ss and ff rows use the kit's high and low resistor and capacitor corners, as the sign-off corners do.

| Corner | Coarse | Fine | Frequency (GHz) | Swing (V, differential peak) | Common mode (V) |
|---|---|---|---|---|---|
| tt | 0 | 0 | 3.4749 | 1.32 | 0.66 |
| tt | 0 | 128 | 3.4282 | 1.31 | 0.66 |
| tt | 0 | 255 | 3.3825 | 1.31 | 0.66 |
| tt | 1 | 128 | 3.4106 | 1.31 | 0.66 |
| tt | 15 | 128 | 3.1870 | 1.23 | 0.64 |
| tt | 16 | 0 | 3.2115 | 1.23 | 0.64 |
| tt | 16 | 128 | 3.1725 | 1.23 | 0.64 |
| tt | 16 | 255 | 3.1344 | 1.22 | 0.64 |
| tt | 31 | 0 | 3.0092 | 1.16 | 0.63 |
| tt | 31 | 128 | 2.9758 | 1.15 | 0.62 |
| tt | 31 | 255 | 2.9431 | 1.14 | 0.62 |
| ss | 0 | 128 | 3.4374 | 1.19 | 0.64 |
| ss | 31 | 128 | 2.8958 | 0.91 | 0.61 |
| ff | 0 | 128 | 3.3678 | 1.42 | 0.68 |
| ff | 31 | 128 | 3.0007 | 1.32 | 0.65 |

| Figure (tt unless said) | Value |
|---|---|
| Coarse step, code 0 to 1, fine 128 | 0.52% |
| Coarse step, code 15 to 16, fine 128 | 0.46% |
| Fine step, mean over codes at coarse 16 (3.17 GHz) | 302 kHz |
| Fine step, mean at coarse 0 (3.43 GHz) | 362 kHz |
| Fine step, mean at coarse 31 (2.98 GHz) | 259 kHz |
| Core and bias supply current | 4.16 mA at tt, 3.47 mA at ss, 5.07 mA at ff |
| CPU time of one 10 ns tuning run | 31 to 39 s |

The ss corner moves the capacitors up and the ff corner down, and the resistor corners move the tail current by -17% and +22%. Codes 0 and 31 at mid-scale fine still pass 3.28 and 3.12 GHz by at least 88 MHz at every corner. 
## Start-up gain

`benches/dco_tally.py` computes the small-signal loop gain at the DC operating point and at the frequency that the tuning bench gives for that corner and code. The pair is measured twice, cross-coupled and with its gates held at AC ground. The difference of the two conductances is gm, and the second gives the pair's own output loss. The gain is gm divided by the sum of every loss a side, which is the coil, the coarse bank (switches on and off units through their bias resistors), the fine bank, the fixed capacitor, both cml2cmos inputs and the pair's gds.

| Corner | Coarse 0 | Coarse 31 |
|---|---|---|
| tt | 5.01 | 3.79 |
| ss | 3.76 | 2.56 |

These gains come from `benches/dco_tally.py` at fine 128, with the pair biased at a DC common mode of 0.749 V. The oscillating tank sits at 0.61 to 0.64 V at ss, where the pair has less gm, so the ss figures are optimistic. The sign-off figure needs the `dco_noise` bench, which is not built yet.

## Fine bank mismatch

`benches/dco_fine_mismatch.py` drives the fine bank alone at 0.65 V common mode with the tt_mm models and compares codes 127 and 128 in a 3.2 GHz AC analysis, for seeds 1 to 10. The carry changes by 0.506 fF a side on average with a sigma of 0.068 fF (13.5%). This is a small-signal figure at one bias point. Applied to a nominal step near 310 kHz it gives about 42 kHz of sigma, so 3 sigma reaches about 440 kHz at this carry, above the 400 kHz limit.

## Running the benches

| Command | Runs |
|---|---|
| `python3 benches/dco_tune.py --corners tt --coarse 0,16,31 --fine 0,128,255` | tuning transients, two ngspice processes at once |
| `python3 benches/dco_tally.py --corner ss --coarse 31 --fine 128 --freq 2.964e9` | tank tally and start-up gain |
| `python3 benches/dco_fine_mismatch.py` | fine carry under mismatch, ten seeds |

Run folders are under /tmp/dco. The development benches make `vbp` with one diode-connected tail unit fed by an ideal 100 uA source, which stands in for the bias block. That stand-in pins `vbp` near ground, so the tail of those runs behaves as a switch of the right current rather than as the current source of the loop, where `bias` sets 25 uA a unit into 160 units. The tuning figures above come from those runs.
