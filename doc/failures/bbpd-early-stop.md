# Detector run stopped before the latch had decided

In the clean-clone sign-off run of 23 December 2026 (commit c20c3dc, schematic), sample 2 of the `bbpd` bench at ff gave no value. Its second search run, 0.25 ps from the offset, stopped when `op` fell below a tenth of the supply, but `on` had fallen too, so the outputs never split by half the supply and the deck's `resolved` measure failed. Run again past that point, the latch decided the other way (`on` low).

Each run now stops only once one output is below a tenth of the supply and the other above nine tenths, after the `div` edge. The same sample then completes its search (`ngspice -b run.sp` in a copy of its run folder, with sign-off's start-up file), and `signoff sim signoff/pll.toml bbpd --corner tt,ff` gives 40 samples with a worst offset of 1.093 ps.
