# ----------------------------------------------------------------------------
# test_sndr.py: FFT SNDR on synthetic sines of known SNDR
# ----------------------------------------------------------------------------
"""FFT SNDR on synthetic sines of known SNDR."""

import math

import numpy as np
import pytest

from aub_sar.sndr import sndr_db


def test_noisy_sine_of_known_sndr():
    n, cycles, amplitude, sigma = 4096, 1843, 0.4456, 1e-3  # 1843/4096 fs ~ 0.45 fs, coprime with n
    rng = np.random.default_rng(1)
    t = np.arange(n)
    record = amplitude * np.sin(2 * np.pi * cycles * t / n + 0.3) + rng.normal(0, sigma, n)
    expected = 10 * math.log10(amplitude ** 2 / 2 / sigma ** 2)  # 50.0 dB
    assert sndr_db(record, cycles) == pytest.approx(expected, abs=0.3)
    assert sndr_db(record) == pytest.approx(expected, abs=0.3)  # the bin found without being told


def test_quantised_sine_reads_ideal_10_bit_sndr():
    n, cycles = 4096, 1843
    t = np.arange(n)
    volts = 0.4999 * np.sin(2 * np.pi * cycles * t / n + 0.1)
    codes = np.floor(volts * 1024) + 512
    assert sndr_db(codes, cycles) == pytest.approx(6.02 * 10 + 1.76, abs=0.5)


def test_harmonic_counts_as_distortion():
    n, cycles = 4096, 101
    t = np.arange(n)
    record = np.sin(2 * np.pi * cycles * t / n) + 0.01 * np.sin(2 * np.pi * 3 * cycles * t / n)
    assert sndr_db(record, cycles) == pytest.approx(40.0, abs=0.01)


def test_short_record_fails():
    with pytest.raises(ValueError):
        sndr_db([0, 1, 0, -1])
