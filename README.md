# 3.2 GHz bang-bang PLL for SKY130

This IP clocks the ADC of a SKY130 mixed-signal receiver at 3.12 to 3.28 GHz from a 100 MHz reference. It is a bang-bang digital PLL: a sense-amplifier detector compares the reference with the DCO divided by 32, and a proportional-integral filter in SystemVerilog, whose gains shift through four gears, writes the fine and coarse codes of an LC DCO. A register bit holds the filter at its final gains from the start, as a fixed-gain fallback. The supply is 1.8 V ± 5 % and the temperature range -40 to 125 °C.

```
 ref 100 MHz ─ 50 Ω ─► refbuf ──► bbpd ──► retime ──► logic: PI filter, gears, registers
                                   ▲                        │ fine[7:0], coarse[4:0], preset[4:0]
                                   │ div                    ▼  (one kit inverter a bit)
                                 div32 ◄── cml2cmos ◄──┬── dco_core + coil (tankp, tankn)
                                                       │          ▲ vbp
                           ADC clock ◄── cml2cmos ◄────┘        bias
```

## Results

Every figure below comes from the schematic (no block is drawn yet). Random jitter and phase noise are not estimated yet. The loop figures come from the bench `loop` (`benches/loop.sp`, run by `benches/loop.py`), run by `signoff run signoff/pll.toml` with the three corners at once. Open-loop runs of the loop's own deck find the codes and the integrator's fraction. The closed run holds `run` low for its first three reference cycles, measures the held period, moves its reference so that the divided clock is 8 ps late at the start edge, and then runs for 20 reference cycles in gear 2 (Kp = 1, Ki = 1/16 fine steps) with the gear controller acting.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Mean phase error, last 8 of 20 cycles | at most 2 ps | 0.54 ps | 4.29 ps, not met | 0.42 ps | bench `loop`, transistor loop |
| Peak-to-peak phase error, last 8 cycles | none | 2.82 ps | 3.36 ps | 2.86 ps | same runs |
| Start error | 8 ps | 8.16 ps | 8.29 ps | 8.43 ps | same runs |
| Supply power of the transistor loop | at most 24 mW at tt | 10.39 mW | 8.57 mW | 12.70 mW | same runs |
| Model against transistors, largest 4-cycle difference | at most 20 % of the step | 21.1 %, not met | 106.2 %, not met | 13.6 % | same runs, the filter's bit-exact copy in a phase model started from the held phase and frequency |
| Fine step at 3.2 GHz, mean over 16 codes | 150 to 400 kHz | 315.0 kHz | 310.1 kHz | 310.8 kHz | same runs, open-loop part |
| Held frequency against 3.2 GHz | none | +48 ppm | +136 ppm | +3.7 ppm | same runs, reference edges 1 to 4 at the held code |
| CPU time of the loop bench | under 15 min (budget) | 13.4 min | 13.5 min | 13.5 min | same runs, ngspice, iverilog and Python |
| DCO frequency at coarse 0 and 31, fine 128 | cover 3.12 to 3.28 GHz | 3.428 and 2.976 GHz | 3.437 and 2.896 GHz | 3.368 and 3.001 GHz | `benches/dco_tune.py --corners tt,ss,ff --coarse 0,31 --fine 128` |
| Detector offset, nominal | at most 3 ps under mismatch | -1.35 ps | | | `benches/bbpd_check.py`, tt, with 57 ps divider edges |

![Lock transient](doc/img/lock_tt.png)

The plot shows the phase error at the detector's inputs for each reference cycle of the tt run above, next to the model started from the same phase and frequency. `tools/plot_lock.py` makes it from the run's `phase_errors.csv`.

At ss the loop settles on the detector's threshold rather than on zero. The detector decides "late" only when the divided clock lags by about 5 ps or more, so from cycle 3 the phase error at its inputs stays 2 to 6 ps late. Its threshold follows the edge rates of its two pin drivers (`doc/bbpd.md`). At tt the same threshold sits near +1.3 ps: from cycle 6 the detector decided "early" at +0.4 to +1.1 ps, which the model, deciding at zero, does not, so the model differs by 21.1 %. The earlier attempts at tt, failures included, are in `doc/attempts/lock_transistors_tt.md`. The sign-off configuration holds every row of the specification. What is not met or not built yet is listed, with its reason, in [signoff/pending](signoff/pending).

## Getting started

You need ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3.11, the SKY130 PDK under `$PDK_ROOT` and the sign-off command `signoff`. The Python packages are installed into `build/venv` by the Makefile.

| Command | What it does |
|---|---|
| `make loop` | sets up, finds the start codes and closes the transistor loop at tt, and prints the results (about 13 min of CPU) |
| `make test` | sets up and runs the tests |
| `make signoff` | runs `signoff run signoff/pll.toml` |
| `make tables` | sweeps gm/ID and delay tables of the kit into `doc/tables/` |
| `make behavioural` | runs the loop with behavioural DCO, divider and detector around the RTL |

`signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

## Blocks

| Block | File | Role |
|---|---|---|
| `dco_core` | circuits/dco_core.sp | NMOS cross-coupled pair, PMOS tail, fixed MOS capacitance and both banks |
| `coarse_bank` | circuits/coarse_bank.sp | 5 binary bits of switched MIM units |
| `fine_bank` | circuits/fine_bank.sp | 8 binary bits of switched MOS capacitors |
| `coil` | circuits/coil.sp | 2.5 nH centre-tapped pi model, loss from `coil_q` |
| `bias` | circuits/bias.sp | tail bias from a kit poly resistor, with start-up and enable |
| `cml2cmos` | circuits/cml2cmos.sp | AC-coupled, self-biased tank-to-CMOS buffer, two instances |
| `div32` | circuits/div32.sp | five TSPC divide-by-two stages with a 5-bit preset |
| `bbpd` | circuits/bbpd.sp | sense-amplifier flip-flop with a retiming flop |
| `pll_top` | circuits/pll_top.sp | joins the blocks with the kit reference buffer and bank inverters |
| logic | rtl/*.sv | `pi_filter`, `gear_ctrl`, `pll_regs`, `pll_core`, and the cosimulation wrapper `pll_cosim` |

Each block's own document in `doc/` gives its sizes, bench and results. Design failures are kept in `doc/failures/`, and the review of the plan in `doc/design_review.rst`.

## Benches

| Bench | What it measures | CPU time of one run |
|---|---|---|
| benches/loop.sp, benches/loop.py | open-loop start codes, then 20 closed-loop cycles from an 8 ps step | 13.4 min at tt, 13.5 min at ss and 13.5 min at ff under `signoff run`, in four runs; 12.7 min at tt alone |
| benches/dco_tune.py | DCO frequency, swing and current at chosen codes | 35 to 43 s a 10 ns run |
| benches/dco_tally.py | tank capacitance and loss element by element | a few seconds |
| benches/dco_fine_mismatch.py | capacitance of the fine bank's major carry over 10 mismatch seeds | a few seconds a seed |
| benches/bbpd_check.py | detector offset and resolution by a delay sweep | 120 to 155 s a sweep |
| benches/div32_check.py | division ratio and first edge after release | 27 to 37 s a run |
| benches/cml2cmos_check.py | input capacitance, delay and duty cycle of the buffer | about 21 s a run |
| benches/bias_check.py | tail current and start-up of the bias | not recorded |

The loop bench uses trap integration with a fixed 1 ps maximum step, because a longer step shifts the 3.2 GHz tone by a fraction of a fine step that depends on the step pattern. It runs at ngspice's default tolerances without device bypass, because both moved the DCO by up to a few MHz (`doc/failures/loop-dco-wander.md`). You can run its deck by hand: `benches/loop.py` writes `loop_params.inc` beside a copy of `benches/loop.sp` in each run folder, and `ngspice loop.sp` in that folder runs it again.
