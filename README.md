# 3.2 GHz bang-bang PLL for SKY130

This IP clocks the ADC of a SKY130 mixed-signal receiver at 3.12 to 3.28 GHz from a 100 MHz reference. It is a bang-bang digital PLL: a sense-amplifier detector compares the reference with the DCO divided by 32, and a proportional-integral filter in SystemVerilog, whose gains shift through four gears, writes the fine and coarse codes of an LC DCO. A start-up sequencer waits for the bias, finds the coarse band with a frequency counter, aligns the divider and hands over to the filter, which reports lock and loss of lock. A register bit holds the filter at its final gains from the start, as a fixed-gain fallback, with a frequency-aided start. The supply is 1.8 V ± 5 % and the temperature range -40 to 125 °C.

```
 ref 100 MHz ─ 50 Ω ─► clkbuf_4 ─┬────────────► bbpd ──► dec ──► logic: sequencer, band search, alignment,
                                 └► clkbuf_2 ── ref_logic ─►       PI filter, gears, lock, registers
                                                 ▲ div                 │ fcell[14:0], fine[3:0], coarse[4:0]
                   div32 ─► clkbuf_4 ─┬──────────┘                     ▼ one register stage, then
                     ▲                └► clkbuf_2 ── div_logic ─►   bank_drivers (one inv_2 a line)
                     │ preset[4:0]                                     │
                 cml2cmos ◄──┬── dco_core + coil (tankp, tankn) ◄──────┘
                             │        ▲ vbp, through a 1 MΩ, 20 pF filter
          ADC clock ◄── cml2cmos     bias
```

## Results

Every figure below comes from the schematic; no block is drawn yet. Each comes from `signoff run signoff/pll.toml` (the run that `.ci/run` made on 22 December 2026 on a clean clone of commit 8ccd76f, whose circuits, logic and benches are those of this tree), which runs every bench at the three corners of the specification: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high resistors and capacitors) and ff (1.89 V, -40 °C, low resistors and capacitors). Random jitter and phase noise are estimates from simulated sensitivities and device noise. The model rows come from the phase-domain model, whose parameters the bench `model` measures on the block benches at the same corner.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest DCO frequency (coarse 31, fine 255) | at most 3.12 GHz | 3.047 GHz | 2.982 GHz | 3.061 GHz | `dco_coarse` |
| Highest DCO frequency (coarse 0, fine 0) | at least 3.28 GHz | 3.504 GHz | 3.517 GHz | 3.441 GHz | `dco_coarse` |
| Largest coarse step | at most 0.6 % | 0.423 % | 0.521 % | 0.342 % | `dco_coarse` |
| Least band overlap | at least 0.5 steps | 5.03 | 3.70 | 6.32 | `dco_coarse` |
| Coarse 0 and 31 at fine 128, where the search measures them | above 3.2833 and below 3.1169 GHz (own rows) | 3.458 and 3.079 GHz | 3.472 and 3.012 GHz | 3.397 and 3.093 GHz | `dco_coarse` |
| Smallest fine step in the bands the search can pick | at least 150 kHz | 239.0 kHz | 228.3 kHz | 239.1 kHz | `dco_fine` |
| Largest fine step in those bands | at most 400 kHz | 399.4 kHz | 322.5 kHz | 450.3 kHz, not met | `dco_fine` |
| Carry steps over 10 mismatch seeds | 150 to 400 kHz (own rows) | 258.4 to 428.5 kHz, not met | 218.1 to 334.6 kHz | 294.4 to 474.7 kHz, not met | `dco_fine` |
| Largest carry kick against simultaneous switching | at most 0.3 ps (own row) | 0.113 ps | 0.101 ps | 0.150 ps | `dco_fine` |
| Start-up loop gain, worse of coarse 0 and 31 | at least 2 | 3.69 | 2.59 | 4.51 | `dco_noise` |
| DCO phase noise at 1 MHz, estimate | at most -105 dBc/Hz | -116.3 dBc/Hz | -117.2 dBc/Hz | -114.0 dBc/Hz | `dco_noise` |
| Detector offset, worst of 20 mismatch samples | at most 3 ps | 1.69 ps | 2.38 ps | 1.12 ps | `bbpd` |
| Lock with gears from a found band at 0.3 %, worst of 200 starts | at most 3 µs | 1.43 µs | 1.40 µs | 1.37 µs | `model` |
| Lock in the fallback, worst of 100 starts | at most 30 µs | 7.80 µs | 9.05 µs | 7.19 µs | `model` |
| Relock after a 0.1 % reference step, worst of 100 | at most 2 µs | 1.39 µs | 1.40 µs | 1.41 µs | `model` |
| Band searches during the relock | 0 | 0 | 0 | 0 | `model` |
| Random jitter 10 kHz to 50 MHz with gears, estimate | at most 1.5 ps | 0.83 ps | 0.98 ps | 1.12 ps | `model` |
| Random jitter 10 kHz to 50 MHz in the fallback, estimate | at most 1.5 ps | 0.83 ps | 0.98 ps | 1.12 ps | `model` |
| Limit-cycle jitter of a noiseless run with gears (not random jitter) | none | 0.65 ps | 0.92 ps | 1.16 ps | `model` |
| Largest linearised bandwidth over the gears | at most 10 MHz | 13.11 MHz, not met | 13.47 MHz, not met | 13.00 MHz, not met | `model` |
| Mean phase error, last 8 of 20 cycles after an 8 ps step | at most 2 ps | 0.18 ps | 0.79 ps | 0.46 ps | `loop`, transistor loop |
| Peak-to-peak phase error, last 8 cycles | none | 4.51 ps | 3.25 ps | 3.12 ps | `loop` |
| Model against transistors, largest 4-cycle difference | at most 20 % of the step | 18.2 % | 12.0 % | 1.5 % | `loop` |
| Detector threshold in the loop | none | +0.01 ps | -0.22 ps | +0.05 ps | `loop` |
| Simulator's frequency noise over one reference cycle | at most 15 kHz (own row) | 1.9 kHz | 1.0 kHz | 0.7 kHz | `loop` |
| Supply power of the transistor loop | at most 24 mW at tt | 10.44 mW | 8.52 mW | 12.74 mW | `loop` |
| Logic bench: cases, failures, unknown bits after reset | at least 6, 0, 0 | 12, 0, 0 | | | `logic`, no corner |

Loss of lock is called at 31 equal decisions and returns to gear 0. With 16 decisions the DCO's own noise tripped false losses in gears 2 and 3, and an earlier sign-off run gave a worst lock of 3.35 µs at ff and a worst relock of 6.08 µs at ss (`doc/logic.md`). The logic's power from its flow is not measured yet, since the flow is not built.

The transistor loop (`loop`) finds its codes with open-loop runs of its own deck, holds `run` low for the first three reference cycles to measure the held frequency, moves the reference so that the divided clock is 8 ps late at the start edge, and then runs 20 reference cycles in gear 2 with the gear controller acting. The model beside it starts from the phase and frequency measured in that deck and decides at the detector threshold measured from the deck's own decisions.

![Lock transient](doc/img/lock_tt.png)

The plot shows the phase error at the detector's inputs for each reference cycle of a tt run of the loop bench, next to the model started from the same phase and frequency. `tools/plot_lock.py` makes it from the run's `phase_errors.csv`.

What is not met or not built yet is listed, with its reason and best figure, in [signoff/pending](signoff/pending).

## Getting started

You need ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3.11, the SKY130 PDK under `$PDK_ROOT` and the sign-off command `signoff`. The Python packages (NumPy, SciPy, Matplotlib, pytest and cocotb) are installed into `build/venv` by the Makefile.

| Command | What it does |
|---|---|
| `make loop` | sets up, finds the start codes and closes the transistor loop at tt, and prints the results (about 15 min of CPU) |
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
| `bank_drivers` | circuits/bank_drivers.sp | one kit inv_2 for each bank line |
| `coil` | circuits/coil.sp | centre-tapped pi model, loss from `coil_q` |
| `bias` | circuits/bias.sp | tail bias from a kit poly resistor, with start-up and enable |
| `cml2cmos` | circuits/cml2cmos.sp | AC-coupled, self-biased tank-to-CMOS buffer, two instances |
| `div32` | circuits/div32.sp | five TSPC divide-by-two stages with a 5-bit preset |
| `bbpd` | circuits/bbpd.sp | sense-amplifier flip-flop with a retiming flop |
| `pll_top` | circuits/pll_top.sp | joins the blocks with the kit clock buffers |
| logic | rtl/*.sv | `pll_ctrl` (sequencer), `band_search`, `freq_counter`, `align`, `aided_start`, `pi_filter`, `gear_ctrl`, `pll_regs`, `pll_core`, and the cosimulation wrapper `pll_cosim` |
| model | model/*.py | linearised gain of each gear, limit cycles, and lock runs around the bit-exact copy of the logic (`model/filter.py`, `model/pll_ctrl.py`) |

Each block's own document in `doc/` gives its sizes, bench and results: `dco.md`, `dco_fine.md`, `dco_noise.md`, `bbpd.md`, `div32.md`, `cml2cmos.md`, `bias.md`, `logic.md` and `model.md`. Design failures are kept in `doc/failures/`, and the reviews of the plan and of the first transistor loop in `doc/design_review.rst`.

## Benches

Each bench is a plain ngspice deck under `benches/` that you can run by hand; its Python script sets the parameters, runs it and measures. The CPU time of each bench at each corner was measured under the sign-off run above.

| Bench | What it measures | tt | ss | ff |
|---|---|---|---|---|
| `loop`: benches/loop.sp, benches/loop.py | open-loop start codes, then 20 closed-loop cycles from an 8 ps step, and the model beside them | 15.5 min | 15.1 min | 15.1 min |
| `dco_coarse`: benches/dco_coarse.sp, .py | every band at fine 0 and 255, and the band-search ends at fine 128 | 10.7 min | 11.1 min | 11.3 min |
| `dco_fine`: benches/dco_fine.sp, .py, dco_fine_bank.sp | every carry type at both ends of each band the search can pick, the middle checked directly, carries under 10 mismatch seeds | 16.1 min | 13.2 min | 20.4 min |
| `dco_noise`: benches/dco_noise.sp, dco_noise_bias.sp, .py | start-up gain, ISF from charge kicks, .noise at 16 bias points, pushing | 9.5 min | 9.0 min | 9.2 min |
| `bbpd`: benches/bbpd.sp, benches/bbpd.py | offset search over ±4 ps to 0.25 ps, 20 mismatch samples | 6.1 min | | |
| `model`: benches/model_bench.py | the blocks again (short runs), then the model | 5.3 min | 5.6 min | 5.5 min |
| `logic`: benches/logic.py | 12 cocotb cases around a phase-domain plant | 0.6 min, no corner | | |

The whole sign-off took about 190 core-minutes in that run (the detector's ss and ff times estimated from its tt time), against a budget of 150. `dco_fine` (15 to 18 bands of about 60 CPU-s each) is over its 15-minute budget at tt and ff, and `dco_coarse` (69 runs) and the loop come close to theirs. The detector's tt time comes from `signoff sim signoff/pll.toml bbpd --corner tt`, since its deck prints no CPU time.

| Script | What it measures |
|---|---|
| benches/dco_tune.py | DCO frequency, swing and current at chosen codes |
| benches/dco_tally.py | tank capacitance and loss element by element |
| benches/dco_fine_mismatch.py | the fine bank alone under a driven sine, over mismatch seeds |
| benches/div32_check.py | division ratio and first edge after release |
| benches/cml2cmos_check.py | input capacitance, delay and duty cycle of the buffer |
| benches/bias_check.py | tail current and start-up of the bias |
| benches/loop_behavioural.sp, .py | the loop with behavioural DCO, divider and detector around the RTL |

The frequency benches and the loop use trap integration with a fixed 1 ps maximum step, because a longer step shifts the 3.2 GHz tone by a fraction of a fine step that depends on the step pattern. The loop runs at ngspice's default tolerances without device bypass, because both moved the DCO by up to a few MHz (`doc/failures/loop-dco-wander.md`). `benches/loop.py` writes `loop_params.inc` beside a copy of `benches/loop.sp` in each run folder, and `ngspice loop.sp` in that folder runs it again.
