"""Corner headers"""

import os
import re

import pytest

from bbpll import corners

# name: process, supply, temperature, R and C, coil Q
CROSSINGS = {
    "ss_cold": ("ss", 1.71, -40, "high", 12),
    "ff_hot_low": ("ff", 1.71, 125, "low", 10),
    "ss_rc_low": ("ss", 1.71, 125, "low", 10),
    "ff_rc_high": ("ff", 1.89, -40, "high", 12),
}


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    monkeypatch.setenv("PDK", "sky130A")


def included(text):
    return [os.path.relpath(line.split(None, 1)[1], "/kit/sky130A/libs.tech/combined")
            for line in text.splitlines() if line.startswith(".include")]


def value(text, pattern):
    found = re.findall(pattern, text, re.M)
    assert len(found) == 1, pattern
    return found[0]


@pytest.mark.parametrize("name", sorted(CROSSINGS))
def test_crossing_header(name):
    process, vdd, temp, rescap, coil_q = CROSSINGS[name]
    text = corners.header(name)
    files = included(text)
    other = "ff" if process == "ss" else "ss"
    spread = "low" if rescap == "high" else "high"

    # process files
    assert f"continuous/parameters_fet_{process}.spice" in files
    assert f"corners/{process}.spice" in files
    assert f"corners/{process}/specialized_cells.spice" in files
    assert not [f for f in files if re.search(rf"(_|/){other}(\.|/)", f)]

    # resistor and capacitor files
    assert f"continuous/parameters_res_{rescap}.spice" in files
    assert f"continuous/parameters_cap_{rescap}.spice" in files
    assert f"rescap/res_{rescap}__cap_{rescap}.spice" in files
    assert not [f for f in files if spread in f or "nom" in f or "typical" in f]

    # supply, temperature and coil
    assert float(value(text, r"^\.param vdd=(\S+)$")) == vdd
    assert float(value(text, r"^\.temp (\S+)$")) == temp
    assert int(value(text, r"^\.param coil_q=(\S+)$")) == coil_q
    assert value(text, r"^\.param MC_MM_SWITCH=(\S+)$") == "0"


def test_signoff_corners_unchanged():
    assert corners.CORNERS["tt"] == {"process": "tt", "vdd": 1.8, "temp": 27, "coil_q": 11, "rescap": "typical"}
    assert corners.CORNERS["ss"] == {"process": "ss", "vdd": 1.71, "temp": 125, "coil_q": 10, "rescap": "high"}
    assert corners.CORNERS["ff"] == {"process": "ff", "vdd": 1.89, "temp": -40, "coil_q": 12, "rescap": "low"}


def test_crossings_differ_from_signoff():
    signoff = [corners.CORNERS[name] for name in ("tt", "ss", "ff")]
    for name in CROSSINGS:
        assert corners.CORNERS[name] not in signoff


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        corners.header("ss_hot")
