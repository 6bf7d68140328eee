# CML to CMOS buffer

The buffer turns the tank's differential sinewave into a rail-to-rail 3.2 GHz clock. Two instances hang on the tank: one clocks `div32`, the other drives the ADC clock load (a kit `sky130_fd_sc_hd__clkbuf_8` input plus 50 fF).

Each tank side is coupled through a 34 fF MIM capacitor into an inverter that is held at its own trip point by a 170 kΩ `res_xhigh_po` feedback resistor. A second inverter pair follows, and two weak cross-coupled inverters between the second-stage outputs pull the two halves into antiphase, which keeps the duty cycle near 50% and loads both tank sides equally. The `inp` half goes on through a third inverter to the 4/9 µm output inverter. The `inn` half ends in a dummy third inverter of the same size, so both second-stage outputs see the same load. The output is in phase with `inp` - `inn`.

## Ports

| Port | Direction | Description |
|---|---|---|
| `inp`, `inn` | in | tank sides, about 0.6 V peak each around 0.7 V |
| `out` | out | CMOS clock, 0 to `vdd` |
| `vdd`, `vss` | supply | 1.8 V at tt |

## Sizes

| Device | W/L (µm) | Reason |
|---|---|---|
| coupling capacitor | MIM 4 × 4 (34 fF) | about 5× the input inverter's gate, so 0.5 V of the 0.6 V reaches it |
| feedback resistor | `res_xhigh_po` 0.35 × 30 (about 170 kΩ) | high-pass corner far below 3.12 GHz, little tank loss |
| input inverters | 2 / 4 | input capacitance of 13 fF a side, gain of about 3 at 3.2 GHz |
| second stage | 1 / 2 | same P/N ratio, so the trip points track |
| keepers | 0.42 / 0.84 | about 40% of the second stage |
| third stage and dummy | 1.5 / 3 | fanout 3 from the second stage |
| output inverter | 4 / 9 | about 60 fF at fanout 4; the 2.25 ratio centres the duty cycle over corners |

The FO4 delay of a 1/2 µm inverter was swept on the kit for this sizing: 51 ps at tt, 64 ps at ss and 42 ps at ff. An NMOS gate at L = 0.15 µm gives about 1.4 fF/µm. Junction areas are set on every device, and 1 to 3 fF of estimated wiring is placed on the internal nodes and the output.

## Results

Every figure below comes from the schematic with `python3 benches/cml2cmos_check.py tt ss ff`. The bench drives both inputs with a 3.2 GHz differential sinewave (0.6 V peak a side, 0.7 V common mode) through 100 Ω a side. One instance drives the ADC clock load and the other drives a real `div32` held in reset. Input capacitance and conductance are the fundamental of the pin current over the pin voltage in the same transient run.

| Figure | tt | ss (1.71 V, 125 °C) | ff (1.89 V, -40 °C) |
|---|---|---|---|
| input capacitance a side (fF) | 13.2 | 12.8 | 13.6 |
| input conductance a side (µS) | 48 | 51 | 41 |
| delay, input crossing to output at `vdd`/2, rise / fall (ps) | 190 / 189 | 223 / 230 | 156 / 152 |
| duty cycle, ADC load (%) | 49.9 | 52.1 | 48.5 |
| duty cycle, `div32` load (%) | 51.2 | 53.3 | 49.5 |
| output rise / fall, 20 to 80% (ps) | 56 / 47 | 67 / 61 | 47 / 36 |
| supply current, ADC instance (mA) | 0.78 | 0.72 | 0.83 |
| supply current, `div32` instance (mA) | 0.53 | 0.51 | 0.56 |
| input bias point (V) | 0.85 | 0.85 | 0.88 |
| CPU time of the run (s) | 21 | 20 | 24 |

The two instances draw 2.4 mW together at tt, against a budget of 5 mW. The supply current contains the static current of the self-biased input inverters, so it barely falls with frequency.

## Limits of the testbench

The tank is stood in for by an ideal sinewave behind 100 Ω, so the buffer's effect on the tank's own swing is seen only through its input admittance. The MIM model has no bottom-plate capacitance, so the extracted input capacitance will be somewhat higher. Only 3.2 GHz at 0.6 V peak has been run. The edges of the range (3.12 and 3.28 GHz) and smaller swings are not yet covered.
