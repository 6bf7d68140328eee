# 3.2 GHz bang-bang PLL for SKY130

This IP clocks the ADC of a SKY130 mixed-signal receiver at 3.12 to 3.28 GHz from a 100 MHz reference. It is a bang-bang digital PLL: a sense-amplifier detector compares the reference with the DCO divided by 32, and a proportional-integral filter in SystemVerilog, whose gains shift through four gears, writes the fine and coarse codes of an LC DCO. Gears 0 and 1 take each decision one reference edge late, and gears 2 and 3 step the code once in two edges by the sum of two decisions, which keeps every gear's linearised bandwidth under 10 MHz. A start-up sequencer waits for the bias, finds the coarse band with a frequency counter, aligns the divider and hands over to the filter, which reports lock and loss of lock. A register bit holds the filter at its final gains from the start, as a fixed-gain fallback, with a frequency-aided start. The supply is 1.8 V ± 5 % and the temperature range -40 to 125 °C.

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

The DCO core (pair, tail with its gate filter, fixed capacitor and both banks) is drawn, and every bench that holds it simulates its extracted layout: Magic's extraction with its parallel fingers merged (`make extract`, `doc/dco_layout.md`). Every other analog block is simulated from its schematic, and the logic is routed by OpenROAD-flow-scripts (`doc/flow.md`). The figures come from `signoff run signoff/pll.toml` in the `.ci/run` made on 24 December 2026 on a clean clone of commit 651a644, with an empty HOME and `shared/` read-only beside it. That run drew and extracted the core, passed `signoff run signoff/dco_core.toml` (SIGNOFF PASS: DRC, LVS, extraction, `drawn_coverage` and its two planted layout faults) and passed `signoff run signoff/pll.toml` (SIGNOFF PASS: all 39 rows met and both of its planted faults caught). The run covers every bench at the three corners of the specification: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high resistors and capacitors) and ff (1.89 V, -40 °C, low resistors and capacitors). Random jitter and phase noise are estimates from simulated sensitivities and device noise. The model rows come from the phase-domain model, whose parameters the bench `model` measures on the block benches (with the extracted core) and the jitter decks at the same corner. The column Source says whether a figure comes from the extracted layout (the DCO benches and the transistor loop), the schematic, the routed logic or the model.

| Figure | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| Lowest DCO frequency (coarse 31, fine 255) | at most 3.12 GHz | 3.018 GHz | 2.949 GHz | 3.041 GHz | `dco_coarse` | extracted layout |
| Highest DCO frequency (coarse 0, fine 0) | at least 3.28 GHz | 3.405 GHz | 3.403 GHz | 3.365 GHz | `dco_coarse` | extracted layout |
| Same, on the drawn core alone with its own bench | margin at least 0 | 102.1 MHz | 123.2 MHz | 78.9 MHz | `dco_drawn` (`signoff/dco_core.toml`) | extracted layout |
| Largest coarse step | at most 0.6 % | 0.468 % | 0.569 % | 0.381 % | `dco_coarse` | extracted layout |
| Least band overlap | at least 0.5 steps | 3.42 | 2.54 | 4.36 | `dco_coarse` | extracted layout |
| Coarse 0 and 31 at fine 128, where the search measures them | above 3.2833 and below 3.1169 GHz (own rows) | 3.367 and 3.047 GHz | 3.365 and 2.975 GHz | 3.328 and 3.070 GHz | `dco_coarse` | extracted layout |
| Smallest fine step in the top and bottom covering bands | at least 150 kHz | 228.4 kHz | 230.5 kHz | 237.6 kHz | `dco_fine` | extracted layout |
| Largest fine step in those bands | at most 400 kHz | 309.5 kHz | 296.8 kHz | 325.5 kHz | `dco_fine` | extracted layout |
| Carry steps over 10 mismatch seeds | 150 to 400 kHz (own rows) | 219.1 to 330.5 kHz | 223.6 to 300.5 kHz | 256.6 to 342.2 kHz | `dco_fine` | extracted layout, bank alone from the schematic |
| Largest carry kick against simultaneous switching | at most 0.3 ps (own row) | 0.060 ps | 0.038 ps | 0.099 ps | `dco_fine` | extracted layout |
| Start-up loop gain, worse of coarse 0 and 31 | at least 2 | 3.34 | 2.35 | 4.13 | `dco_noise` | extracted layout |
| DCO phase noise at 1 MHz, estimate | at most -105 dBc/Hz | -119.8 dBc/Hz | -118.4 dBc/Hz | -119.6 dBc/Hz | `dco_noise` | extracted layout |
| Detector offset, worst of 20 mismatch samples | at most 3 ps | 1.11 ps | 1.81 ps | 0.84 ps | `bbpd` | schematic |
| Jitter of the reference buffer, divider and detector, estimates | none | 0.063, 0.153 and 0.113 ps | 0.117, 0.223 and 0.221 ps | 0.032, 0.147 and 0.072 ps | `model` | schematic |
| Lock with gears from a found band at 0.3 %, worst of 200 starts | at most 3 µs | 1.85 µs | 1.97 µs | 1.69 µs | `model` | model |
| Lock in the fallback, worst of 100 starts | at most 30 µs | 8.82 µs | 9.32 µs | 8.91 µs | `model` | model |
| Relock after a 0.1 % reference step, worst of 100 | at most 2 µs | 1.54 µs | 1.44 µs | 1.46 µs | `model` | model |
| Relock in the fallback after the same step, worst of 50 | none | 42.53 µs | 44.78 µs | 42.57 µs | `model` | model |
| Band searches during the relock | 0 | 0 | 0 | 0 | `model` | model |
| Random jitter 10 kHz to 50 MHz with gears, estimate | at most 1.5 ps | 1.20 ps | 1.05 ps | 0.76 ps | `model` | model |
| Random jitter 10 kHz to 50 MHz in the fallback, estimate | at most 1.5 ps | 1.20 ps | 1.05 ps | 0.76 ps | `model` | model |
| Limit-cycle jitter of a noiseless run, both modes (not random jitter) | none | 1.22 ps | 1.14 ps | 0.77 ps | `model` | model |
| Largest linearised bandwidth over the gears | at most 10 MHz | 8.91 MHz (gear 2) | 8.56 MHz (gear 2) | 8.75 MHz (gear 2) | `model` | model |
| Transistor loop's 20-cycle run in the model on the bench's map, worst of 32 targets and 6 starts | at most 2 ps (own row) | 1.45 ps | 1.42 ps | 1.59 ps | `model` | model |
| Mean phase error, last 8 of 20 cycles after an 8 ps step | at most 2 ps | 0.02 ps | 0.73 ps | 0.34 ps | `loop`, transistor loop | extracted layout |
| Model against transistors, largest 4-cycle difference | at most 20 % of the step | 0.71 % | 2.93 % | 0.84 % | `loop` | extracted layout and model |
| The same run in the model on the loop's map, worst of 32 targets and 6 starts | at most 2 ps (own row) | 1.46 ps | 1.71 ps | 1.34 ps | `loop` | extracted layout and model |
| Delay of a code change as the model's phase sees it, median of the run's changes | none | 0.66 ns | 0.89 ns | 0.53 ns | `loop` | extracted layout |
| Cycles whose fine code the model's logic does not reproduce | 0 (own row) | 0 | 0 | 0 | `loop` | extracted layout |
| Held frequency less the target | none | 39.3 kHz | 163.5 kHz | 231.2 kHz | `loop` | extracted layout |
| Drift of the DCO over the held cycles | at most 0.5 kHz/ns (own row) | 0.195 kHz/ns | 0.304 kHz/ns | 0.072 kHz/ns | `loop` | extracted layout |
| Early mean of a coarse switch node off its bias level | at most 5 mV (own row) | 0.23 mV | 1.78 mV | 0.95 mV | `loop` | extracted layout |
| Detector threshold in the loop | none | -0.35 ps | 0.04 ps | -0.26 ps | `loop` | extracted layout |
| Detector latency, reference edges from sampling to `dec` at the logic | none (the model takes it) | 1 | 1 | 1 | `model` | schematic |
| Simulator's frequency noise over one reference cycle | at most 15 kHz (own row) | 0.27 kHz | 0.33 kHz | 0.30 kHz | `loop` | extracted layout |
| Supply power of the transistor loop | at most 24 mW at tt | 11.22 mW | 9.35 mW | 13.59 mW | `loop` | extracted layout |
| Supply power of the transistor loop in the fallback | none | 11.22 mW | 9.35 mW | 13.59 mW | `loop --fallback`, outside the sign-off | extracted layout |
| Logic power in lock at 100 MHz, tt Liberty, estimate from a zero-delay simulation | none | 5.80 mW | | | `flow`, no corner | routed logic |
| Transistor loop and logic together | none; the plan's budget of 24 mW covers both | 17.02 mW | | | `loop` and `flow` | extracted layout and routed logic |
| Logic bench: cases, failures, unknown bits after reset | at least 6, 0, 0 | 13, 0, 0 | | | `logic`, no corner | RTL |
| Logic setup slack at the slow and fast Liberty, 5 % derate | at least 0 | 0.083 ns (ss_100C_1v60), 2.695 ns (ff_n40C_1v95) | | | `flow`, no corner | routed logic |
| Logic hold slack at both, 5 % derate | at least 0 | 0.112 ns | | | `flow` | routed logic |
| Router and antenna violations | 0 | 0 and 0 | | | `flow` | routed logic |
| Logic cell area | none | 73,896 µm², 8,614 cells | | | `flow` | routed logic |

Against the schematic sign-off before the core was drawn (commit f4e71ca), every row met there is met again. The DCO's figures on the extracted core beside the schematic's are in `doc/dco.md` (Drawn core). The band moved down by about 60 MHz at its top, since the drawn tank carries about 300 fF a side of wiring, and the fixed capacitor was trimmed to 148 fingers a side on the extracted core, which leaves the band-search rows 44 and 47 MHz at ff. The largest coarse step rose to 0.569 % at ss, 5 % under its limit. The phase noise improved because the tail gate filter's capacitor, wired with its gate on the supply, now has its gate on `vbpf` (`doc/failures/dco-filter-gate.md`). Against the sign-off run of commit 3fd090a, before the decision stage and the paired gears, every row met there is met again and the bandwidth row is now met. The lock's stretch goal of 1.5 µs is missed at every corner. Each jitter figure holds the lock code at one fraction of a fine step. The jitter depends on that fraction, which moves from die to die and with temperature, and the stretch goal of 1 ps is missed at some fraction at every corner; at the fraction of the run, tt and ss give 1.20 and 1.05 ps, against 0.98 and 0.97 ps in the run of 3fd090a. The transistor loop's start is judged over its spread as well: the model runs the loop's 20-cycle run from 32 target positions across a fine step and start errors of 6.75 to 9.25 ps, on the model bench's map (own row `start_spread_model`) and on the loop's own map, threshold and switch delay (own row `start_spread_loop`); the worst is 1.71 ps, at ss.

Each gear's linearised map at its worst lock-code fraction, from `python3 tools/gear_map_table.py --brief` on the sign-off run (model; the datasheet gives the whole map):

| Gear | Timing | Kp, Ki (fine steps) | Worst crossover, tt / ss / ff (MHz) | Margin there, tt / ss / ff (°) |
|---|---|---|---|---|
| 0 | staged | 16, 1 | 8.52 / 8.46 / 8.43 | 7 / 8 / 8 |
| 1 | staged | 4, 0.125 | 8.39 / 8.54 / 8.14 | 11 / 10 / 13 |
| 2 | paired | 0.8125, 0.0546875 | 8.91 / 8.56 / 8.75 | 7 / 10 / 8 |
| 3 | paired | 0.3125, 0.03125 | 8.09 / 7.53 / 7.95 | 12 / 17 / 13 |

The margins at the worst fraction are thin, 7 to 17°: the bandwidth row is met by slowing the gears' timing, and the loop rings more than before (`doc/attempts/bandwidth.md`, Attempt 6).

Loss of lock is called at 31 equal decisions and returns to gear 0. With 16 decisions the DCO's own noise tripped false losses in gears 2 and 3, and an earlier sign-off run gave a worst lock of 3.35 µs at ff and a worst relock of 6.08 µs at ss (`doc/logic.md`).

The logic's locked power comes from a zero-delay gate-level simulation of the routed netlist in lock, read into OpenSTA with the extracted parasitics at the tt Liberty (`doc/flow.md`, Locked power). It leaves out glitches, and it is an estimate. Of its 5.80 mW, 2.76 mW is the clock tree, 2.08 mW the flip-flops and 0.96 mW the gates. The register block and the frequency counter's window have clock gates of the kit (`doc/logic.md`, Clock gates). OpenSTA's vectorless estimate does not converge on this design, and it is printed for comparison only. The plan gave the logic about 1 mW, and the sum with the transistor loop is 17.0 mW. The flow's setup slack at the slow Liberty is 0.083 ns, met with little margin after twelve recorded attempts (`doc/attempts/flow_setup.md`), and the flow took 16.89 CPU-minutes in this run, over its budget of 15 after seven recorded attempts at its time (`doc/attempts/flow_cpu.md`, `signoff/pending`). Global routing keeps 65 % of each layer, against the platform's 80 %, which saved about a CPU-minute.

The sign-off plants four faults, each a patch that it applies to a copy and whose first lines say that it is a deliberate test bug. Each is caught in this run:

| Fault | Configuration | What it does | Caught by |
|---|---|---|---|
| `layout_tank_shield` | `signoff/dco_core.toml` | a met3 shield under `tankp`, strapped to `tankn` | `drawn_coverage`, -183 to -209 MHz |
| `fixed_cap_untrimmed` | `signoff/dco_core.toml` | the fixed capacitor left at its untrimmed 172 fingers a side | `drawn_coverage`, -18.1 to -51.7 MHz |
| `bbpd_retime_edge` | `signoff/pll.toml` | the detector's retiming flop on the wrong edge, which adds a cycle of latency | `relock`, 11.64 µs at ss (1.90 µs at tt) |
| `band_search_farther` | `signoff/pll.toml` | the band search keeps the farther of its last two bands | `logic_bench`, 9 of 13 cases missed |

The transistor loop (`loop`) starts the coarse bank's switch nodes at levels that two 5 ns runs and a secant step put on their settled means, so that the DCO drifts under 0.5 kHz/ns (own row), finds its codes with open-loop runs of its own deck, holds `run` low for the first two reference cycles to measure the held frequency from the tank, moves the reference so that the divided clock is 8 ps late at the start edge, and then runs 20 reference cycles in gear 2 with the gear controller acting. Open-loop runs of the same deck, 4 ns each, then measure the DCO at every fine code that the closed run visited, carries included. The model beside it is the phase-domain model of `model/` (the plant, run and bit-exact filter that carry the lock, jitter and bandwidth rows). It starts from the phase and held frequency measured in that deck, steps through that measured fine map, decides at the detector threshold found from the deck's own decisions, and lets each new code act after the switch delay found from the deck's own code changes (`doc/failures/loop-model-switch-delay.md`). The bench also feeds the deck's decisions to the model's logic and counts the cycles whose fine code differs from the deck's.

![Lock transient](doc/img/lock_tt.png)

The plot shows the phase error at the detector's inputs and the fine code for each reference cycle of the loop bench at tt in the sign-off run named above (extracted DCO core, the other blocks from their schematics), next to the model. `tools/plot_lock.py` draws it from the run's `phase_errors.csv`.

What is not met or not built yet is listed, with its reason and best figure, in [signoff/pending](signoff/pending).

`signoff run --release` holds every row to its bar with nothing left open. The run above ended SIGNOFF PASS on both configurations, with every row met; `signoff run signoff/dco_core.toml --release` and `signoff run signoff/pll.toml --release`, run on 24 December 2026 on the circuits, RTL and settings of commit 651a644, ended SIGNOFF PASS too, with the three stretch rows of jitter and lock printed as missed notes. The project's own pending keys (`crossings_logic_ss_cold`, `crossings_coarse_settling`, `flow_cpu_budget`, `signoff_cpu_budget`) lie outside the sign-off's checks. The first three have three or more recorded attempts under `doc/attempts/`; the last is set by the machine's speed.

## Getting started

You need ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3.11, the SKY130 PDK under `$PDK_ROOT` and the sign-off command `signoff`. The Python packages (NumPy, SciPy, Matplotlib, pytest and cocotb) are installed into `build/venv` by the Makefile.

| Command | What it does |
|---|---|
| `make loop` | sets up, draws and extracts the core, finds the start codes and closes the transistor loop at tt on the extracted core, and prints the results (about 12 min of CPU) |
| `make test` | sets up and runs the tests |
| `make layout` | draws the DCO core into `build/gds/dco_core.gds` |
| `make extract` | extracts the drawn core with Magic and merges its parallel fingers into `build/extracted/dco_core_merged.spice`, which the benches simulate |
| `make layout-check` | runs DRC and LVS of the drawn core, then `make extract` |
| `make signoff` | draws and extracts the core, then runs `signoff run` on `signoff/dco_core.toml` and `signoff/pll.toml` |
| `make logic-bench` | runs the logic's cocotb bench |
| `make rtl-synth` | synthesises the logic to sky130_fd_sc_hd with Yosys |
| `make behavioural` | runs the loop with behavioural DCO, divider and detector around the RTL |
| `make tables` | sweeps gm/ID and delay tables of the kit into `doc/tables/` |
| `make flow` | runs the logic through OpenROAD-flow-scripts' sky130hd platform into `build/flow` and times it at the slow and fast Liberty with a 5 % derate (`doc/flow.md`) |
| `make crossings` | runs each block's shortest bench at the four crossings of the specification's ranges, outside CI (`doc/crossings.md`; `make -j3 crossings` runs three at once) |
| `make crossings-logic` | times the routed logic of `build/flow` at the kit's cold slow and hot fast Liberty |
| `make datasheet-plots` | draws the datasheet's plots from a sign-off run folder (`DATASHEET_RUN`, by default `build/signoff/pll`) |

`signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

## Blocks

| Block | File | Role |
|---|---|---|
| `dco_core` | circuits/dco_core.sp, layout/dco_core.py, layout/banks.py | NMOS cross-coupled pair, PMOS tail with its gate filter, fixed MOS capacitance and both banks; drawn by the gdstk scripts from the kit's devices, DRC- and LVS-clean (`doc/dco_layout.md`) |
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

The datasheet is `doc/datasheet.md`. Each block's own document in `doc/` gives its sizes, bench and results: `dco.md`, `dco_fine.md`, `dco_noise.md`, `bbpd.md`, `div32.md`, `cml2cmos.md`, `bias.md`, `logic.md`, `flow.md` and `model.md`. The runs at the crossings of the specification's ranges are recorded in `doc/crossings.md`. Design failures are kept in `doc/failures/`, and the reviews of the plan, of the first transistor loop and of the loop at three corners in `doc/design_review.rst`.

## Benches

Each bench is a plain ngspice deck under `benches/` that you can run by hand; its Python script sets the parameters, runs it and measures. The CPU time of each bench at each corner is the one it printed in the clean-clone `.ci/run` of commit 651a644, with four simulations at once on 8 cores (`.ci/run` gives `signoff run -j 4`); the figures of `bbpd` and `dco_drawn`, whose circuits did not change, are those of the run of commit 3fd090a. Every bench that holds the DCO simulates the merged extraction of the drawn core.

| Bench | What it measures | tt | ss | ff |
|---|---|---|---|---|
| `loop`: benches/loop.sp, benches/loop.py | settled start levels, open-loop start codes, two held cycles and 20 closed-loop cycles from an 8 ps step, the fine map at every code visited, and the model beside them | 9.2 min | 9.2 min | 10.9 min |
| `dco_coarse`: benches/dco_coarse.sp, .py | every band at fine 0 and 255, and coarse 0, 1, 15, 16 and 31 at fine 128, in one ngspice, with the settling fitted | 2.7 min | 2.7 min | 2.7 min |
| `dco_fine`: benches/dco_fine.sp, .py, dco_fine_bank.sp | every carry type at both ends of the top and bottom covering bands, the start band's middle directly, carries under 10 mismatch seeds | 2.2 min | 1.9 min | 2.3 min |
| `dco_noise`: benches/dco_noise.sp, dco_noise_bias.sp, .py | start-up gain, ISF from charge kicks, .noise at the bias points in one deck, pushing | 2.3 min | 2.3 min | 2.3 min |
| `bbpd`: benches/bbpd.sp, benches/bbpd.py | offset search from the samples' offset to 0.25 ps, 20 mismatch samples | 3.2 min | 3.7 min | 4.4 min |
| `model`: benches/model_bench.py, jitter_sources.py and its decks | the blocks again (short runs), the jitter of the reference buffer, divider and detector, then the model | 3.9 min | 4.0 min | 4.0 min |
| `dco_drawn`: benches/dco_drawn.sp, .py (`signoff/dco_core.toml`) | both band ends of the drawn core alone, with the coil, bias and buffer loads | 0.11 min | 0.10 min | 0.11 min |
| `logic`: benches/logic.py | 13 cocotb cases around a phase-domain plant | 0.9 min of simulation, no corner | | |
| `flow`: benches/flow.py, flow/, benches/flow/tb_power.sv | the logic through OpenROAD-flow-scripts, its timing at the slow and fast Liberty, and its locked power from a gate-level simulation | 17.3 min, no corner (16.9 of them the flow) | | |

The whole `.ci/run` of commit 651a644 took 41 min 10 s of wall time and 110 CPU-minutes (6,504 s user and 120 s system, `/usr/bin/time -v`), within the budget of 150; that of commit 3fd090a took 126 CPU-minutes. On a slower machine the same work of commit 1762c7b took 95 min and 272 CPU-minutes, with identical figures (`signoff/pending`, `signoff_cpu_budget`). It includes the tests, the drawing, Magic's extraction, DRC, LVS and the two planted layout faults (under three minutes), the flow's 17.3 CPU-minutes, and the two faults of `signoff/pll.toml`, which took 464 s of wall time because the detector's fault reruns the detector and the model at every corner. The run before the flow, of commit 0faa022, took 121 CPU-minutes. The detector's figure is the sum of its runs' analysis times, which its post script prints; parsing the deck and its resets add about a quarter. On Magic's own netlist, with a device for every finger, a DCO deck runs about 6 times slower than on the merged one. What cut the CPU of the schematic sign-off before it, and the check of each change against the run of 02d0d73:

| Change | CPU saved | Check |
|---|---|---|
| loop: two held cycles, 2.5 ps step, 6.5 ns search runs | 5 to 6 min a corner | every row met; agreement within 1.5 points, see the loop comparison in `doc/model.md` |
| bbpd: 4 ps step | about a third | every offset within 0.21 ps, under the 0.25 ps resolution (`doc/bbpd.md`) |
| dco_noise: kick and nominal runs at 2.5 ps, pushing at 4 ps, source-stepped operating points | about half | phase noise within 0.07 dB, each source within 0.16 dB (`doc/dco_noise.md`) |
| model: kicked divider runs started near the first kick, one node of each stage a run, shorter band search | about a third | each source within 5 %, lock, fallback and relock within 0.06 µs (`doc/attempts/jitter_sources_cpu.md`) |

| Script | What it measures |
|---|---|
| benches/dco_tune.py | DCO frequency, swing and current at chosen codes |
| benches/dco_tally.py | tank capacitance and loss element by element |
| benches/dco_fine_mismatch.py | the fine bank alone under a driven sine and the tank's common mode at twice the frequency, over mismatch seeds |
| benches/div32_check.py | division ratio, first edge after release for every preset, setup and hold of the retiming flops |
| benches/cml2cmos_check.py | input capacitance, delay and duty cycle of the buffer |
| benches/bias_check.py | tail current and start-up of the bias |
| benches/loop_behavioural.sp, .py | the loop with behavioural DCO, divider and detector around the RTL |

The frequency benches use trap integration with a 2 ps maximum step, the loop and the noise bench's kick run at 2.5 ps, with every timed edge on that grid, and find the tank's zero crossings as roots of a cubic through four samples. Against 1 ps this reads every frequency about 0.01 % lower, the trapezoidal rule's warping of the LC tone, and moves steps by a few kHz; straight-line crossings at 2 ps had moved single fine steps by up to 30 kHz (`doc/failures/dco-2ps-crossings.md`, and the time-step sections of `doc/dco.md` and `doc/dco_noise.md`). The loop runs at ngspice's default tolerances without device bypass, because both moved the DCO by up to a few MHz (`doc/failures/loop-dco-wander.md`). `benches/loop.py` writes `loop_params.inc` beside a copy of `benches/loop.sp` in each run folder, and `ngspice loop.sp` in that folder runs it again.
