"""Jitter of a sampled time error"""

import numpy as np
from scipy import signal

from model.blocks import F_REF_HZ

LOW_HZ = 10e3
HIGH_HZ = 50e6


def spectrum(x_ps, fs=F_REF_HZ, segment=1 << 14):
    """One-sided PSD of a time error in ps^2/Hz."""
    x = np.asarray(x_ps, dtype=float)
    if len(x) < segment:
        raise ValueError(f"run of {len(x)} samples is shorter than one segment of {segment}")
    return signal.welch(x, fs=fs, window="hann", nperseg=segment, detrend="linear")


def integrated(f, psd, low=LOW_HZ, high=HIGH_HZ):
    """Rms jitter in ps from a PSD in ps^2/Hz between two offsets."""
    keep = (f >= low) & (f <= high)
    if keep.sum() < 2:
        raise ValueError("no spectrum in the band")
    return float(np.sqrt(np.trapezoid(psd[keep], f[keep])))


def rms_jitter(x_ps, low=LOW_HZ, high=HIGH_HZ, segment=1 << 14):
    f, psd = spectrum(x_ps, segment=segment)
    return integrated(f, psd, low, high)
