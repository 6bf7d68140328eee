# Bang-bang phase detector

The detector tells the loop on every reference cycle whether the divided clock rose after the reference (`dec` = 1) or before it (`dec` = 0). A StrongARM latch, clocked by the rising edge of ref, compares the buffered div edge with the buffered ref edge. A latch made of kit NOR gates holds the decision, and a kit flip-flop (sky130_fd_sc_hd__dfxtp_1) clocked through a kit inverter retimes it on the falling edge of ref. The logic reads `dec` on the next rising edge of ref.

| Port | Direction | Function |
|---|---|---|
| ref | in | buffered reference from refbuf (kit clkbuf_4), 100 MHz |
| div | in | divided clock from `div32` |
| dec | out | 1 when div rose after ref, valid from about 0.35 ns after the falling edge of ref |
| vdd, vss | supply | 1.8 V, 0 V |

## Design

The comparator does not compare div with a fixed threshold. Each pin drives an identical pair of inverters, and the latch's input pair weighs the two resulting edges (ri and di) against each other while both rise. The outcome depends on which edge is earlier, not on where the latch's clock falls inside the edge, so the clock timing cancels to first order. The comparator clock is taken from the ref path's first stage, and an identical clock driver with a dummy load hangs on the div path's first stage, so both paths carry exactly the same load. The div pin also carries a copy of the retiming clock inverter.

The two pins see edges of different speed. In the testbench the ref pin rises in 120 ps (10 to 90%) and the div pin in 57 ps. The first stage is therefore made strong against its load (4/12 um), so its output edge barely depends on the pin's edge, and the second stage (0.42/3 um) has a high switching point, so a slower falling input adds little delay. A small device gated by the inverted reference holds the latch's tail node at ground between decisions, and inverters between the latch outputs and the NOR latch keep the stored state off the comparator's nodes. Both were added after the failures recorded under `doc/failures/`.

| Device | Size (W/L, um) | Reason |
|---|---|---|
| first stage, each path | n 4/0.15, p 12/0.15 | output edge independent of the pin edge |
| second stage, each path | n 0.42/0.15, p 3/0.15 | high switching point |
| clock driver and its copy | n 1/0.15, p 3/0.15 | tail and four precharge gates, rises with ri and di |
| tail | 1/0.15 | decision within 0.2 to 0.45 ns, against 5 ns available |
| tail hold and its copy | 0.42/0.15 | removes memory of the last cycle |
| input pair | 2/0.3 | matching |
| cross-coupled pair, n and p | 1/0.15 | |
| precharge | 1/0.15 | |

## Results

Every figure below comes from the schematic, with `benches/bbpd_check.py` (one ngspice run a sweep, trap, maximum step 2 ps). The bench drives ref from a 100 MHz pulse source through 50 ohm with 100 ps edges into a kit clkbuf_4 loaded with a 20 fF MIM capacitor (estimate of the logic's clock pins), and div from a pulse source through 50 ohm into a kit inverter pair (inv_1, inv_2). A kit inverter loads `dec`. Each ref cycle has its own div delay, measured at the detector's pins at their 50% crossings. A coarse sweep (1 ps steps over +/-5 ps) finds the change of decision, and a fine sweep (0.1 ps steps, taken in alternating order so that each decision follows one of the other sign) places it. The offset is the div-to-ref delay at which the decision changes, positive when div lags.

Command: `python3 benches/bbpd_check.py --corner CORNER --span 5e-12 --step 1e-12 --fine-step 0.1e-12 --fine-count 5 --tmax 2e-12`.

| Corner | Offset (ps) | Resolution time constant (ps) | ref fall to dec (ps) | Power with refbuf (uW) | CPU (s) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | -1.35 | 34 | 244 | 58.5 | 120 |
| ss, 1.71 V, 125 C | -2.55 | 47 | 341 | 54.2 | 119 |
| ff, 1.89 V, -40 C | -0.34 | 28 | 180 | 65.7 | 155 |
| tt_mm, seed 1 (`--seed 1`) | -2.25 | 33 | 246 | 57.0 | 152 |

The decision is resolved 0.2 to 0.53 ns after ref's rising edge even 0.05 ps from the offset, so the metastability window at the retiming edge, extrapolated from the resolution time, is far below 1 fs. The fine sweeps show no hysteresis: decisions taken in alternating order change at one delay.

The decision is correct for every delay beyond +1 ps in every run. Because of the offset it is wrong between -1 ps and the offset at tt, ss and the mismatch seed, and correct beyond +/-1 ps at ff.

## Open items

- The offset is negative at both corners, so div must lead by 1.35 ps (tt) or 2.55 ps (ss) for a 50/50 decision. The pin-to-comparator paths alone differ by only 0.9 ps in the other direction at tt, so the rest comes from the comparator weighing ri and di near the top of their edges, where the edges still differ. Its cause is not yet pinned down.
- Only one mismatch seed has been run. Its offset (-2.25 ps) already leaves under 0.8 ps of margin to the 3 ps limit, and the 20-sample row is likely to fail until the systematic part is removed.
- The maximum step of 2 ps has not been checked against 1 ps.
- The kit cells carry no junction areas, and no wire loads are estimated.
- The offset moves with the edge rates that reach the pins. With the real `div32` output (157 ps, 10 to 90 %) and a reference loaded by 20 fF of logic clock pins, the decision changes between -0.5 and +2.3 ps at tt. A divider edge of 65 ps moves it past +14 ps, and an unloaded reference (103 ps) moved it to about -7 ps in the loop. See `doc/failures/bbpd-edge-rate.md`. The offset bench for sign-off must therefore drive the detector with the divider's and the reference buffer's real edges.
