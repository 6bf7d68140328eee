# cal_fail left undriven in pll_ctrl

The first run of the logic bench (`python3 benches/logic.py --case reset_unknowns`) failed at its first check: `cal_fail` was unknown while reset was asserted, and stayed unknown. Icarus compiled the design with `-Wall` and gave no warning.

The port `cal_fail` of `pll_ctrl` was read by the register block but never assigned. The band search's `fail` flag was meant to drive it.

`cal_fail` is now assigned from `band_search.fail`, which resets to 0. The same run then passed with no unknown output bit. Note that `yosys` `check -assert` did not report the undriven port when the assignment was removed again in a scratch copy, so the bench's reset case is the check that catches this kind of slip.
