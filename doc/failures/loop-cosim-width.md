# d_cosim hangs on an output vector wider than 32 bits

The new bank outputs (15 fine cells, 4 low fine bits, 5 coarse bits) and the status bits would have given `pll_cosim` an output vector of more than 32 bits. A minimal check, a counter module with one 4-bit input vector and one output vector, was run through ngspice's d_cosim with Icarus (`simulation="ivlng"`), 100 ns of transient with `set num_threads=1`:

| Output vector | Result |
|---|---|
| 32 bits | finished in 0.2 s, the counter's bits toggle |
| 33 bits | no progress, stopped by a 60 s time-out |

The cause lies in the Icarus bridge of d_cosim. It was not traced further.

`pll_cosim` therefore keeps exactly 32 output bits: `~fine_cells[14:0]`, `~fine_low[3:0]`, `~coarse[4:0]`, `preset[4:0]`, `gear[1:0]`, `locked`. `fine_rail` and `cal_fail` are left out, because the transistor loop does not use them. Any later output must replace a bit, or go into a second d_cosim instance.

Run: `build/runs/logic/cosim_width/wide32.sp` and `wide33.sp`, written by hand for this check, run with `timeout 60 ngspice -b`.
