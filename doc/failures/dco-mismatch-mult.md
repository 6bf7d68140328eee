# DCO fine carry mismatch without mult

The first mismatch run of the fine bank (`benches/dco_fine_mismatch.py`, tt_mm, seeds 1 to 10, schematic) gave a carry from code 127 to 128 of 1.03 fF a side with a sigma of 0.65 fF, one seed even negative.

The cause is the kit's mismatch term, which divides by sqrt(l w mult). The bits were weighted with `m` alone, so the 128-unit bit drew one unit's Vt offset and copied it 128 times.

The fix sets `mult` beside `m` on every kit device in the DCO. The rerun gave 0.506 fF with a sigma of 0.068 fF (13.5%).
