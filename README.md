# 3.2 GHz bang-bang PLL for SKY130

This IP clocks the ADC of a SKY130 mixed-signal receiver at 3.12 to 3.28 GHz from a 100 MHz reference. It is a bang-bang digital PLL: a sense-amplifier detector compares the reference with the DCO divided by 32, and a proportional-integral filter in SystemVerilog, whose gains shift through four gears, writes the fine and coarse codes of an LC DCO. A start-up sequencer waits for the bias, finds the coarse band with a frequency counter, aligns the divider and hands over to the filter, which reports lock and loss of lock. A register bit holds the filter at its final gains from the start, as a fixed-gain fallback, with a frequency-aided start. The supply is 1.8 V ± 5 % and the temperature range -40 to 125 °C.

```
 ref 100 MHz ─ 50 Ω ─► clkbuf_4 ─┬────────────► bbpd ──► dec ──► logic: sequencer, band search, alignment,
                                 └► clkbuf_2 ── ref_logic ─►       PI filter, gears, lock, registers
                                                 ▲ div                 │ fcell[14:0], fine[3:0], coarse[4:0]
                   div32 ─► clkbuf_4 ─┬──────────┘                     ▼ one register stage, then
                     ▲                └► clkbuf_2 ── div_logic ─►   bank_drivers (clkinv_4 a fine line)
                     │ preset[4:0]                                     │
                 cml2cmos ◄──┬── dco_core + coil (tankp, tankn) ◄──────┘
                             │        ▲ vbp, through a 1 MΩ, 20 pF filter
          ADC clock ◄── cml2cmos     bias
```

## Results

Every figure below comes from the schematic; no block is drawn yet. Each comes from `signoff run signoff/pll.toml` in the `.ci/run` made on 23 December 2026 on a clean clone of commit e43fd20, with an empty HOME. Later commits change only documents, the pending list and one helper that reads the decks' `RESULT` lines, which the noise and jitter benches share. The run covers every bench at the three corners of the specification: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high resistors and capacitors) and ff (1.89 V, -40 °C, low resistors and capacitors). Random jitter and phase noise are estimates from simulated sensitivities and device noise. The model rows come from the phase-domain model, whose parameters the bench `model` measures on the block benches and the jitter decks at the same corner.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest DCO frequency (coarse 31, fine 255) | at most 3.12 GHz | 3.054 GHz | 2.985 GHz | 3.074 GHz | `dco_coarse` |
| Highest DCO frequency (coarse 0, fine 0) | at least 3.28 GHz | 3.465 GHz | 3.467 GHz | 3.417 GHz | `dco_coarse` |
| Largest coarse step | at most 0.6 % | 0.377 % | 0.464 % | 0.305 % | `dco_coarse` |
| Least band overlap | at least 0.5 steps | 5.10 | 3.72 | 6.41 | `dco_coarse` |
| Coarse 0 and 31 at fine 128, where the search measures them | above 3.2833 and below 3.1169 GHz (own rows) | 3.424 and 3.084 GHz | 3.427 and 3.013 GHz | 3.378 and 3.104 GHz | `dco_coarse` |
| Smallest fine step in the top and bottom covering bands | at least 150 kHz | 231.8 kHz | 216.2 kHz | 219.6 kHz | `dco_fine` |
| Largest fine step in those bands | at most 400 kHz | 328.1 kHz | 289.6 kHz | 361.6 kHz | `dco_fine` |
| Carry steps over 10 mismatch seeds | 150 to 400 kHz (own rows) | 228.6 to 349.3 kHz | 205.1 to 309.7 kHz | 249.6 to 370.4 kHz | `dco_fine` |
| Largest carry kick against simultaneous switching | at most 0.3 ps (own row) | 0.016 ps | 0.013 ps | 0.034 ps | `dco_fine` |
| Start-up loop gain, worse of coarse 0 and 31 | at least 2 | 3.39 | 2.37 | 4.16 | `dco_noise` |
| DCO phase noise at 1 MHz, estimate | at most -105 dBc/Hz | -117.1 dBc/Hz | -117.3 dBc/Hz | -114.9 dBc/Hz | `dco_noise` |
| Detector offset, worst of 20 mismatch samples | at most 3 ps | 1.57 ps | 2.29 ps | 1.33 ps | `bbpd` |
| Jitter of the reference buffer, divider and detector, estimates | none | 0.063, 0.378 and 0.113 ps | 0.117, 0.524 and 0.219 ps | 0.032, 0.369 and 0.072 ps | `model` |
| Lock with gears from a found band at 0.3 %, worst of 200 starts | at most 3 µs | 1.55 µs | 2.04 µs | 1.71 µs | `model` |
| Lock in the fallback, worst of 100 starts | at most 30 µs | 9.07 µs | 42.07 µs, not met | 9.05 µs | `model` |
| Relock after a 0.1 % reference step, worst of 100 | at most 2 µs | 1.32 µs | 1.50 µs | 1.88 µs | `model` |
| Band searches during the relock | 0 | 0 | 0 | 0 | `model` |
| Random jitter 10 kHz to 50 MHz with gears, estimate | at most 1.5 ps | 1.08 ps | 1.04 ps | 1.01 ps | `model` |
| Random jitter 10 kHz to 50 MHz in the fallback, estimate | at most 1.5 ps | 1.07 ps | 1.05 ps | 1.01 ps | `model` |
| Limit-cycle jitter of a noiseless run, both modes (not random jitter) | none | 1.02 ps | 0.93 ps | 0.96 ps | `model` |
| Largest linearised bandwidth over the gears (gear 0 at every corner) | at most 10 MHz | 13.46 MHz, not met | 13.37 MHz, not met | 13.21 MHz, not met | `model` |
| Mean phase error, last 8 of 20 cycles after an 8 ps step | at most 2 ps | 0.53 ps | 1.82 ps | 0.00 ps | `loop`, transistor loop |
| Peak-to-peak phase error, last 8 cycles | none | 2.88 ps | 2.82 ps | 3.15 ps | `loop` |
| Model against transistors, largest 4-cycle difference | at most 20 % of the step | 2.41 % | 12.04 % | 20.81 %, not met | `loop` |
| Cycles whose fine code the model's logic does not reproduce | 0 (own row) | 0 | 0 | 0 | `loop` |
| Detector threshold in the loop | none | -0.07 ps | -0.56 ps | +0.08 ps | `loop` |
| Simulator's frequency noise over one reference cycle | at most 15 kHz (own row) | 2.0 kHz | 1.0 kHz | 0.8 kHz | `loop` |
| Supply power of the transistor loop | at most 24 mW at tt | 10.45 mW | 8.53 mW | 12.76 mW | `loop` |
| Logic bench: cases, failures, unknown bits after reset | at least 6, 0, 0 | 12, 0, 0 | | | `logic`, no corner |

The fallback's lock at ss and the model agreement at ff are new misses of this run. In the fallback, the worst start at ss is locked from about 9 µs. Later in that run, the measured divider jitter makes the locked loop's 16-cycle mean stray 2 ps from its final value, and the lock-time measure counts that as not yet locked (`doc/attempts/lock_noise.md`). At ff the transistor loop's DCO drifts about 10 kHz above the map that the model steps through (`doc/failures/loop-ff-held-drift.md`).

Loss of lock is called at 31 equal decisions and returns to gear 0. With 16 decisions the DCO's own noise tripped false losses in gears 2 and 3, and an earlier sign-off run gave a worst lock of 3.35 µs at ff and a worst relock of 6.08 µs at ss (`doc/logic.md`). The logic's power from its flow is not measured yet, since the flow is not built.

The transistor loop (`loop`) starts the coarse bank's switch nodes at levels that two 5 ns runs and a secant step put on their settled means, so that the DCO drifts under 0.5 kHz/ns (own row), finds its codes with open-loop runs of its own deck, holds `run` low for the first three reference cycles to measure the held frequency from the tank, moves the reference so that the divided clock is 8 ps late at the start edge, and then runs 20 reference cycles in gear 2 with the gear controller acting. Open-loop runs of the same deck, 4 ns each, then measure the DCO at every fine code that the closed run visited, carries included. The model beside it is the phase-domain model of `model/` (the plant, run and bit-exact filter that carry the lock, jitter and bandwidth rows). It starts from the phase and held frequency measured in that deck, steps through that measured fine map, and decides at the detector threshold found from the deck's own decisions. The bench also feeds the deck's decisions to the model's logic and counts the cycles whose fine code differs from the deck's.

![Lock transient](doc/img/lock_tt.png)

The plot shows the phase error at the detector's inputs and the fine code for each reference cycle of a standalone tt run of the loop bench (`python3 benches/loop.py --corner tt`, schematic, with the drivers as clkinv_4 cell instances), next to the model. Its figures are in `doc/attempts/lock_transistors_tt.md`. `tools/plot_lock.py` makes it from the run's `phase_errors.csv`.

What is not met or not built yet is listed, with its reason and best figure, in [signoff/pending](signoff/pending).

## Getting started

You need ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3.11, the SKY130 PDK under `$PDK_ROOT` and the sign-off command `signoff`. The Python packages (NumPy, SciPy, Matplotlib, pytest and cocotb) are installed into `build/venv` by the Makefile.

| Command | What it does |
|---|---|
| `make loop` | sets up, finds the start codes and closes the transistor loop at tt, and prints the results (about 34 min of CPU on a loaded machine) |
| `make test` | sets up and runs the tests |
| `make signoff` | runs `signoff run signoff/pll.toml` |
| `make logic-bench` | runs the logic's cocotb bench |
| `make rtl-synth` | synthesises the logic to sky130_fd_sc_hd with Yosys |
| `make behavioural` | runs the loop with behavioural DCO, divider and detector around the RTL |
| `make tables` | sweeps gm/ID and delay tables of the kit into `doc/tables/` |

`signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

## Blocks

| Block | File | Role |
|---|---|---|
| `dco_core` | circuits/dco_core.sp | NMOS cross-coupled pair, PMOS tail with its gate filter, fixed MOS capacitance and both banks |
| `coarse_bank` | circuits/coarse_bank.sp | 5 binary bits of switched 2.9 µm MIM units |
| `fine_bank` | circuits/fine_bank.sp | 15 unary cells of 16 units and 4 binary bits of switched lvt MOS capacitors |
| `bank_drivers` | circuits/bank_drivers.sp | the devices of a kit clkinv_4 on each fine line and of an inv_2 on each coarse line, written with `m` |
| `coil` | circuits/coil.sp | centre-tapped pi model of 2.25 nH, loss from `coil_q` |
| `bias` | circuits/bias.sp | tail bias from a kit poly resistor, with start-up and enable |
| `cml2cmos` | circuits/cml2cmos.sp | AC-coupled, self-biased tank-to-CMOS buffer, two instances |
| `div32` | circuits/div32.sp | five TSPC divide-by-two stages with a 5-bit preset, and the divided edge retimed on the first two stages' outputs, so that the ripple stages add no jitter to `div` |
| `bbpd` | circuits/bbpd.sp | sense-amplifier flip-flop with a retiming flop |
| `pll_top` | circuits/pll_top.sp | joins the blocks with the kit clock buffers |
| logic | rtl/*.sv | `pll_ctrl` (sequencer), `band_search`, `freq_counter`, `align`, `aided_start`, `pi_filter`, `gear_ctrl`, `pll_regs`, and the cosimulation wrapper `pll_cosim` |
| model | model/*.py | linearised gain of each gear, limit cycles, lock runs and the transistor loop's comparison, around the bit-exact copy of the logic (`model/filter.py`, `model/pll_ctrl.py`) |

Each block's own document in `doc/` gives its sizes, bench and results: `dco.md`, `dco_fine.md`, `dco_noise.md`, `bbpd.md`, `div32.md`, `cml2cmos.md`, `bias.md`, `logic.md` and `model.md`. Design failures are kept in `doc/failures/`, and the reviews of the plan, of the first transistor loop and of the loop at three corners in `doc/design_review.rst`.

## Benches

Each bench is a plain ngspice deck under `benches/` that you can run by hand; its Python script sets the parameters, runs it and measures. The CPU time of each bench at each corner is the one it printed in the sign-off run above, with eight simulations at once on 8 cores.

| Bench | What it measures | tt | ss | ff |
|---|---|---|---|---|
| `loop`: benches/loop.sp, benches/loop.py | open-loop start codes, 20 closed-loop cycles from an 8 ps step, the fine map at every code visited, and the model beside them | 34.3 min | 33.7 min | 38.1 min |
| `dco_coarse`: benches/dco_coarse.sp, .py | every band at fine 0, 128 and 255 in one ngspice, with the settling fitted | 11.0 min | 10.4 min | 11.0 min |
| `dco_fine`: benches/dco_fine.sp, .py, dco_fine_bank.sp | every carry type at both ends of the top and bottom covering bands, the start band's middle directly, carries under 10 mismatch seeds | 7.8 min | 7.1 min | 7.5 min |
| `dco_noise`: benches/dco_noise.sp, dco_noise_bias.sp, .py | start-up gain, ISF from charge kicks, .noise at 16 bias points, pushing | 15.7 min | 14.5 min | 14.9 min |
| `bbpd`: benches/bbpd.sp, benches/bbpd.py | offset search from the samples' offset to 0.25 ps, 20 mismatch samples | about 9 min | about 9 min | about 9 min |
| `model`: benches/model_bench.py, jitter_sources.py and its decks | the blocks again (short runs), the jitter of the reference buffer, divider and detector, then the model | 13.3 min | 13.1 min | 12.5 min |
| `logic`: benches/logic.py | 12 cocotb cases around a phase-domain plant | 1.3 min, no corner | | |

The whole `.ci/run` took 49 min 47 s of wall time and 275 CPU-minutes (16,355 s user and 142 s system, `/usr/bin/time -v`), against a budget of 150. The detector's deck prints no CPU time, so its figure is what is left of the total after the other benches, the tests and the set-up. The machine gives a simulation about half its speed when every core is busy: a 4 ns DCO run took 28 to 32 CPU-s with eight simulations at once and 14.5 CPU-s alone. Under that load the loop is over its budget of 20 minutes a corner, and `dco_noise` at tt over its 15.

| Script | What it measures |
|---|---|
| benches/dco_tune.py | DCO frequency, swing and current at chosen codes |
| benches/dco_tally.py | tank capacitance and loss element by element |
| benches/dco_fine_mismatch.py | the fine bank alone under a driven sine and the tank's common mode at twice the frequency, over mismatch seeds |
| benches/div32_check.py | division ratio, first edge after release for every preset, setup and hold of the retiming flops |
| benches/cml2cmos_check.py | input capacitance, delay and duty cycle of the buffer |
| benches/bias_check.py | tail current and start-up of the bias |
| benches/loop_behavioural.sp, .py | the loop with behavioural DCO, divider and detector around the RTL |

The frequency benches, the noise bench and the loop use trap integration with a 2 ps maximum step, with every timed edge on that grid, and find the tank's zero crossings as roots of a cubic through four samples. Against 1 ps this reads every frequency about 0.01 % lower, the trapezoidal rule's warping of the LC tone, and moves steps by a few kHz; straight-line crossings at 2 ps had moved single fine steps by up to 30 kHz (`doc/failures/dco-2ps-crossings.md`, and the time-step sections of `doc/dco.md` and `doc/dco_noise.md`). The loop runs at ngspice's default tolerances without device bypass, because both moved the DCO by up to a few MHz (`doc/failures/loop-dco-wander.md`). `benches/loop.py` writes `loop_params.inc` beside a copy of `benches/loop.sp` in each run folder, and `ngspice loop.sp` in that folder runs it again.
