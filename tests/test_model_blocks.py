"""Block figures of the model"""

import os

import numpy as np
import pytest

from model import blocks

CASE = os.path.join(os.path.dirname(__file__), "cases", "model_blocks_tt.toml")


def test_case_reads():
    b = blocks.load(CASE)
    assert b.band == 16 and b.offset_ps == 1.0
    f = blocks.fine_map(b.fine_hz)
    assert np.diff(f) == pytest.approx(np.full(255, -312e3))


def test_carry_jumps_are_kept():
    codes = [0, 63, 64, 127, 128, 191, 192, 255]
    table = {c: 3.24e9 - 312e3 * c - 1e6 * (c >= 128) - 0.3e6 * bool(c & 64) for c in codes}
    step = np.diff(blocks.fine_map(table))
    assert step[127] == pytest.approx(-1.012e6)
    assert step[63] == pytest.approx(-0.612e6)
    assert step[0] == pytest.approx(-312e3)


def test_carry_kicks_change_sign_with_direction():
    s = blocks.bit_kicks({7: 8.0, 1: 1.0})
    table = np.array([blocks.bits(c) for c in range(256)]) @ s
    assert table[128] - table[127] == pytest.approx(8.0)
    assert table[127] - table[128] == pytest.approx(-8.0)
    assert table[2] - table[1] == pytest.approx(1.0)
    assert table[1] - table[0] == 0.0


def test_carry_names():
    assert blocks.carry_bit("127-128") == 7
    assert blocks.carry_bit("63_64") == 6
    assert blocks.carry_bit("bit3") == 3
    with pytest.raises(blocks.BlockError):
        blocks.carry_bit("major")


def test_fine_bench_carry_names():
    kicks = blocks.carry_kicks({"bit0": 0.05, "bit1": 0.02, "bit2": -0.03, "bit3": 0.04, "cell": 0.12})
    assert 0 not in kicks
    assert kicks[1] == 0.02 and kicks[3] == 0.04
    assert all(kicks[bit] == 0.12 for bit in range(4, 8))
    with pytest.raises(blocks.BlockError):
        blocks.carry_kicks({"bit9": 0.1})


def test_missing_case_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.load(tmp_path / "none.toml")


def test_garbled_case_fails(tmp_path):
    text = open(CASE).read()
    bad = tmp_path / "bad.toml"
    bad.write_text(text.replace("offset_ps = 1.0", "offset_ps = one"))
    with pytest.raises(blocks.BlockError):
        blocks.load(bad)
    bad.write_text(text.replace("[noise]", "[noise_figures]"))
    with pytest.raises(blocks.BlockError):
        blocks.load(bad)
    bad.write_text(text.replace("offset_ps = 1.0", "offset_ps = 500.0"))
    with pytest.raises(blocks.BlockError):
        blocks.load(bad)


def test_fine_codes_must_span_the_bank():
    with pytest.raises(blocks.BlockError):
        blocks.fine_weights({100: 3.2e9, 101: 3.1997e9, 102: 3.1994e9})


def test_saved_blocks_read_back(tmp_path):
    case = blocks.load(CASE)
    case.carry_kicks_ps = {1: 0.02, 4: 0.12}
    blocks.save(case, tmp_path / "blocks.toml")
    again = blocks.load(tmp_path / "blocks.toml")
    assert again.fine_hz == case.fine_hz and again.coarse_hz == case.coarse_hz
    assert again.carry_kicks_ps == case.carry_kicks_ps
    assert (again.offset_ps, again.pn_1mhz_dbc, again.band) == (case.offset_ps, case.pn_1mhz_dbc, case.band)


def test_unmeasured_jitter_fails():
    case = blocks.load(CASE)
    for name in ("refbuf_jitter_ps", "divider_jitter_ps", "detector_jitter_ps"):
        for value in (None, 0.0, -0.1, float("nan")):
            bad = blocks.Blocks(**{**case.__dict__, name: value})
            with pytest.raises(blocks.BlockError):
                bad.check()
    text = open(CASE).read()
    assert "divider_jitter_ps" in text


def test_missing_jitter_in_a_case_fails(tmp_path):
    text = open(CASE).read()
    bad = tmp_path / "bad.toml"
    bad.write_text("\n".join(line for line in text.split("\n") if not line.startswith("divider_jitter_ps")))
    with pytest.raises(blocks.BlockError):
        blocks.load(bad)
