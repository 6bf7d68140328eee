"""Relock of the model in the fallback"""

import pytest

from model import blocks, report, scenarios
from model import filter as rtl


def test_fallback_relock_stays_in_the_final_gear():
    print("relock after a 0.1 % step, budget case, fallback and gears")
    fallback = scenarios.relock(blocks.budget_case(), rtl.Registers(), count=2, fallback=True)
    gears = scenarios.relock(blocks.budget_case(), rtl.Registers(), count=2)
    print(f"fallback {fallback.worst_us} us, gears {gears.worst_us} us")
    assert fallback.unsettled == 0 and fallback.band_searches == 0
    # the fallback never acts on a loss of lock
    assert fallback.losses == 0 and gears.losses == 2
    # the final gear alone rings down over about 37 us on this case
    assert 25.0 < fallback.worst_us < 60.0
    assert gears.worst_us < 2.0


def test_report_keeps_both_relocks_apart(monkeypatch):
    def relock(blocks_, regs, count, fallback=False):
        assert count == (3 if fallback else 5)
        worst = 40.0 if fallback else 1.2
        return scenarios.Lock(worst, worst / 2, 0, count, 0, 0)

    monkeypatch.setattr(scenarios, "relock", relock)
    monkeypatch.setattr(scenarios, "locked_jitter", lambda *args, **kwargs: (0.5, None))
    out = report.figures(blocks.budget_case(), rtl.Registers(), starts=2, relocks=5, fallback_starts=2,
                         fallback_relocks=3)
    assert out["relock_us"] == pytest.approx(1.2)
    assert out["relock_fallback_us"] == pytest.approx(40.0)
    assert out["relock_fallback_median_us"] == pytest.approx(20.0)
    assert out["relock_fallback_unsettled"] == 0 and out["relock_fallback_band_searches"] == 0
