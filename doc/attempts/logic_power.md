# Logic power in lock

The power budget leaves the logic at most 12.78 mW, and the logic was planned near 1 mW. Before these attempts the routed logic took 13.40 mW in lock and 23.39 mW with every input toggling on 10 % of the edges. Every figure below comes from `python3 benches/flow.py --folder FOLDER` on the routed layout with the flow's extracted parasitics (`doc/flow.md`), run on 24 December 2026 with the flow settings unchanged. The power is OpenSTA's vectorless estimate at the tt Liberty: "locked" has the host port and `run` idle and `dec` toggling on half the edges, "0.1" has every input toggling on 10 % of the edges. The parts are those of the locked figure. The folders lay under /tmp and are not kept.

## Attempts

| # | Folder | Change | Locked | At 0.1 | Clock / sequential / combinational | Setup, slow | Hold | Cells | Flow CPU |
|---|---|---|---|---|---|---|---|---|---|
| 0 | `/tmp/fb0` | none | 13.40 mW | 23.39 mW | 3.28 / 3.16 / 6.96 mW | -0.122 ns | 0.097 ns | 8,308 | 18.0 min |
| 1 | `/tmp/p1A1` | a gate on each register word (write or reset), the start-up blocks, the counter's window and the bias wait (`doc/failures/logic-gate-reset-term.md`) | 23.28 mW | 29.17 mW | 3.33 / 3.42 / 16.54 mW | -0.419 ns | 0.111 ns | 8,478 | 16.8 min |
| 2 | `/tmp/p1B` | as 1, the register gates open on a write alone (`logic-gate-startup-vectorless.md`) | 22.92 mW | 18.79 mW | 2.69 / 3.04 / 17.20 mW | -0.312 ns | 0.131 ns | 8,849 | 17.7 min |
| 3 | `/tmp/p1C` | as 2, without the gates of the start-up blocks and the bias wait (their cells left in place, unconnected) | 10.30 mW | 8.08 mW | 2.70 / 2.07 / 5.53 mW | -0.262 ns | 0.106 ns | 8,447 | 19.0 min |
| 4 | `/tmp/p1F1` | the register block and the counter's window gated, every other block as before | 12.02 mW | 6.98 mW | 2.66 / 2.02 / 7.34 mW | -0.167 ns | 0.108 ns | 8,512 | 20.1 min |
| 5 | `/tmp/p1F2` | as 4, with `CTS_BUF_LIST` = `clkbuf_8 clkbuf_4` in a copy of the flow configuration | 11.93 mW | 6.78 mW | 2.42 / 2.02 / 7.48 mW | -0.168 ns | 0.111 ns | 8,580 | 18.5 min |

Router and antenna violations were 0 in every run. Attempt 4 is the RTL as it stands (`doc/logic.md`, section Clock gates). Its worst setup path at the slow view is the host's combinational read from `addr` to `rdata`, as before the gates, and its worst path between registers misses by 0.010 ns against 0.020 ns in attempt 0. A random comparison against the RTL before the gates gave no mismatch in 400,000 edges of `pll_ctrl` (two seeds, one with frequent register writes and one that runs the search) and 100,000 edges of `pll_cosim`, and the logic bench passes with no unknown bit after reset.

## What the figures show

The clock gates do what they should in the sequential part, which fell from 3.16 to 2.02 mW, because 206 register flip-flops and the counter's 78 now see a clock on a write or a count only. The clock part fell less, from 3.28 to 2.66 mW. The clock tree synthesis builds a tree of at least three `clkbuf_16` for every gated net and delays the ungated branch to match, and with smaller buffers (attempt 5) the clock part was 2.42 mW.

The combinational part carries no real change of the design, yet it moved between 5.5 and 17.2 mW from one attempt to the next. OpenSTA's vectorless propagation stops at its pass limit without converging, and the set of gates changes which registers it updates (failure note Clock gates of the start-up blocks raised the vectorless power). The gap between attempts 3 and 4, which differ only in four unconnected gate cells and one kept flip-flop, is of the same origin. A difference below about 2 mW between two RTL versions is therefore not resolved by this figure.

The start-up blocks and the bias wait hold about 300 flip-flops that are idle in lock. Gating them lowered the clock and sequential parts further (to 1.68 and 1.46 mW with the aided start gated, after clock tree synthesis), but raised the vectorless estimate. Their gates wait for a locked power from simulated activity. The next largest part after the gates is combinational logic behind `dec`: the filter works out both decisions on every edge, and the registered gains (`gain_kp`, `gain_ki`, 32 flip-flops) and the filter's mean (`filter.sum`, 20 flip-flops) are loaded on every edge although they hold in lock. Replacing the asynchronous reset flip-flops by ones without reset saves area only, because at tt the clock pin of a `dfxtp_1` takes 4.07 µW at 100 MHz against 4.12 µW for a `dfrtp_1`.

## Locked power from simulated activity

The bench now takes the locked power from a zero-delay gate-level simulation of the routed netlist in lock (`doc/flow.md`, section Locked power), and keeps the vectorless figure for comparison. Glitches are not simulated. The table gives both for attempt 4 and for the RTL as it stands, each judged again with `python3 benches/flow.py --folder FOLDER --judge-only` on a copy of the flow's folder.

| Flow run | RTL | Simulated locked | Clock / sequential / combinational | Vectorless locked | At 0.1, vectorless |
|---|---|---|---|---|---|
| `/tmp/p1F1` | attempt 4 | 5.05 mW | 2.63 / 1.84 / 0.58 mW | 12.02 mW | 6.98 mW |
| `/tmp/m1` | as it stands | 5.17 mW | 2.67 / 1.90 / 0.60 mW | 15.25 mW | 10.11 mW |

The clock and sequential parts agree with the vectorless ones within 0.4 mW. The combinational part is about 0.6 mW, against 7.3 and 10.3 mW from the vectorless propagation, so the clock tree and the flip-flops' clock pins now carry about 88 % of the locked power. The gates of the start-up blocks and the bias wait, which raised the vectorless estimate, can now be judged by this figure.
