"""Detector latency measurement"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from bbpd_measure import decisions_of, latency_from_decisions, read_latency  # noqa: E402

# the deck's pattern: 1 puts ref early, so div lags
SIGNS = np.array([1, 0, 1, 0, 0, 1, 1, 0, 0, 1, 0, 1], dtype=bool)
DELAYS = np.where(SIGNS, 20e-12, -20e-12)
HEADER = "ref_edge_s delay_s logic_edge_s dec_fraction"


def delayed(latency, first=False):
    """dec at each logic edge for a detector with this latency; the flop's start state fills the first edges."""
    return np.concatenate((np.full(latency, first), SIGNS[:len(SIGNS) - latency]))


@pytest.mark.parametrize("latency", [0, 1, 2, 3])
def test_known_latencies(latency):
    print(f"decisions read {latency} logic edges after their reference edge")
    for first in (False, True):
        assert latency_from_decisions(DELAYS, delayed(latency, first)) == latency


def test_latency_one_and_two_differ():
    assert latency_from_decisions(DELAYS, delayed(1)) == 1
    assert latency_from_decisions(DELAYS, delayed(2)) == 2
    assert not np.array_equal(delayed(1)[3:], delayed(2)[3:])


def test_swapped_sign_fails():
    for latency in (1, 2):
        with pytest.raises(ValueError):
            latency_from_decisions(DELAYS, ~delayed(latency))
        with pytest.raises(ValueError):
            latency_from_decisions(-DELAYS, delayed(latency))


def test_garbled_decisions_fail():
    garbled = delayed(1)
    garbled[7] = not garbled[7]
    with pytest.raises(ValueError):
        latency_from_decisions(DELAYS, garbled)
    with pytest.raises(ValueError):
        latency_from_decisions(DELAYS, np.ones(len(SIGNS), dtype=bool))
    rng = np.random.default_rng(5)
    with pytest.raises(ValueError):
        latency_from_decisions(DELAYS, rng.random(len(SIGNS)) < 0.5)


def test_latency_beyond_the_search_fails():
    with pytest.raises(ValueError):
        latency_from_decisions(DELAYS, delayed(4))


def test_pattern_that_cant_tell_latencies_apart_fails():
    alternate = np.where(np.arange(12) % 2 == 0, 20e-12, -20e-12)
    with pytest.raises(ValueError, match="can't tell"):
        latency_from_decisions(alternate, alternate < 0)


def test_delay_near_zero_or_short_run_fails():
    near = DELAYS.copy()
    near[4] = -1e-12
    with pytest.raises(ValueError):
        latency_from_decisions(near, delayed(1))
    with pytest.raises(ValueError):
        latency_from_decisions(DELAYS[:6], delayed(1)[:6])
    with pytest.raises(ValueError):
        latency_from_decisions(DELAYS, delayed(1)[:-1])


def test_dec_levels():
    assert decisions_of([-0.02, 1.07, 0.05, 0.95]).tolist() == [False, True, False, True]
    with pytest.raises(ValueError):
        decisions_of([0.0, 0.5, 1.0])


def write(path, rows, done=True, header=HEADER):
    text = header + "\n" + "".join(" ".join(f"{v:.6g}" for v in row) + "\n" for row in rows)
    path.write_text(text + ("done\n" if done else ""))


def deck_rows(latency=1):
    edges = 2e-9 + 10e-9 * np.arange(len(SIGNS))
    return [(t, d, t + 160e-12, float(v)) for t, d, v in zip(edges, DELAYS, delayed(latency))]


def test_deck_file_reads(tmp_path):
    path = tmp_path / "bbpd_latency.txt"
    write(path, deck_rows(2))
    delays, levels = read_latency(path)
    assert delays == pytest.approx(DELAYS, abs=1e-15)
    assert latency_from_decisions(delays, decisions_of(levels)) == 2


def test_garbled_deck_file_fails(tmp_path):
    path = tmp_path / "bbpd_latency.txt"
    with pytest.raises(ValueError):
        read_latency(path)
    write(path, deck_rows(), done=False)
    with pytest.raises(ValueError):
        read_latency(path)
    write(path, deck_rows(), header="ref_edge_s div_edge_s logic_edge_s dec_fraction")
    with pytest.raises(ValueError):
        read_latency(path)
    rows = deck_rows()
    rows[5] = (rows[5][0], 9.98e-9, rows[5][2], rows[5][3])
    write(path, rows)
    with pytest.raises(ValueError):
        read_latency(path)
    path.write_text(HEADER + "\n1e-9 1.02e-9 one 0\ndone\n")
    with pytest.raises(ValueError):
        read_latency(path)
    rows = deck_rows()
    rows[3], rows[4] = rows[4], rows[3]
    write(path, rows)
    with pytest.raises(ValueError):
        read_latency(path)
    rows = deck_rows()
    rows[2] = (rows[2][0], rows[2][1], rows[3][0] + 1e-9, rows[2][3])
    write(path, rows)
    with pytest.raises(ValueError):
        read_latency(path)


def test_deck_pattern_tells_latencies_apart():
    deck = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "bbpd_latency.sp")
    with open(deck) as handle:
        line = next(line for line in handle if line.startswith(".param s1="))
    signs = np.array([int(word.split("=")[1]) for word in line.split()[1:]], dtype=bool)
    assert len(signs) == 12
    delays = np.where(signs, 20e-12, -20e-12)
    for latency in range(4):
        reads = np.concatenate((np.zeros(latency, dtype=bool), signs[:len(signs) - latency]))
        assert latency_from_decisions(delays, reads) == latency
