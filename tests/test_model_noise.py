"""Noise and jitter of the model"""

import math

import numpy as np
import pytest

from model import jitter, plant


def test_white_jitter_integrates_to_its_rms():
    x = np.random.default_rng(1).standard_normal(1 << 17)
    assert jitter.rms_jitter(x) == pytest.approx(1.0, rel=0.03)
    assert jitter.rms_jitter(x, high=25e6) == pytest.approx(math.sqrt(0.5), rel=0.03)


def test_tone_jitter():
    n = np.arange(1 << 17)
    x = 2.0 * np.sin(2 * np.pi * 1.0e6 * n / 100e6)
    assert jitter.rms_jitter(x) == pytest.approx(2.0 / math.sqrt(2), rel=0.02)
    assert jitter.rms_jitter(x, low=2e6) < 0.1


def test_dco_period_jitter_by_hand():
    # sigma = sqrt(L(fm) T) fm / f0
    assert plant.dco_sigma_ps(-118) == pytest.approx(math.sqrt(10 ** -11.8 * 10e-9) * 1e6 / 3.2e9 * 1e12)
    assert plant.dco_sigma_ps(-112) == pytest.approx(2 * plant.dco_sigma_ps(-118), rel=0.01)


def test_random_walk_gives_the_phase_noise():
    sigma = plant.dco_sigma_ps(-118)
    noise = plant.Noise(sigma, 0.0, 0.0, 0.0, 0.0).draw(1 << 18, np.random.default_rng(2))
    x = np.cumsum(noise["dco"]) * 1e-12
    f, psd = jitter.spectrum(x)
    at = (f > 0.8e6) & (f < 1.25e6)
    # L(f) = S_phi / 2 with phi = 2 pi f0 x
    l_dbc = 10 * np.log10(np.mean(psd[at] * f[at] ** 2) / 1e12 * (2 * np.pi * 3.2e9) ** 2 / 2)
    assert l_dbc == pytest.approx(-118, abs=1.0)


def test_short_run_fails():
    with pytest.raises(ValueError):
        jitter.rms_jitter(np.zeros(100))
