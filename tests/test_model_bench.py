"""Band search of the model bench"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import model_bench  # noqa: E402

TARGET = 3.2e9


class Bank:
    """Coarse bench stand-in: mid-scale frequency of each code, counting the runs."""

    def __init__(self, table):
        self.table = table
        self.runs = []

    def frequencies(self, setting, codes, fine):
        assert fine == model_bench.MID_FINE
        self.runs += list(codes)
        return {code: self.table[code] for code in codes}


def geometric(top, step):
    return {code: top * (1 - step) ** code for code in range(32)}


def test_search_measures_one_neighbour():
    # 3.2 GHz between codes 19 and 20, nearer 19
    bank = Bank({code: 3.20384e9 * (1 - 0.0033) ** (code - 19) for code in range(32)})
    band, measured = model_bench.find_band(bank, {})
    assert band == 19 and sorted(measured) == [19, 20] and bank.runs == [19, 20]


def test_search_from_a_distant_start():
    # code 16 just under the target, so its upper neighbour 15 brackets it
    bank = Bank({code: 3.19538e9 * (1 - 0.0043) ** (code - 16) for code in range(32)})
    band, measured = model_bench.find_band(bank, {})
    assert band == 16 and 15 in measured and 17 not in measured


def test_nearest_of_the_bracketing_pair_in_both_orders():
    assert model_bench.nearest_band({19: 3.2010e9, 20: 3.1890e9}, TARGET) == 19
    assert model_bench.nearest_band({19: 3.2110e9, 20: 3.1990e9}, TARGET) == 20


def test_search_walks_on_when_the_step_is_small():
    # steps of 0.1 %: the first guess lands short, and the walk goes on to the bracket
    bank = Bank(geometric(3.25e9, 0.001))
    band, measured = model_bench.find_band(bank, {})
    f = bank.table
    assert f[band] >= TARGET >= f[band + 1] or f[band - 1] >= TARGET >= f[band]
    assert band == min(f, key=lambda c: abs(f[c] - TARGET))


def test_target_beyond_the_bank():
    bank = Bank(geometric(3.00e9, 0.004))
    band, measured = model_bench.find_band(bank, {})
    assert band == 0 and 0 in measured


def test_unbracketed_or_rising_codes_fail():
    with pytest.raises(ValueError):
        model_bench.nearest_band({16: 3.21e9, 19: 3.19e9}, TARGET)
    with pytest.raises(ValueError):
        model_bench.nearest_band({19: 3.19e9, 20: 3.21e9}, TARGET)
    with pytest.raises(ValueError):
        model_bench.nearest_band({19: 3.25e9, 20: 3.24e9}, TARGET)
