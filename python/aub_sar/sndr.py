# ----------------------------------------------------------------------------
# sndr.py: SNDR of a coherently sampled sine, by FFT
# ----------------------------------------------------------------------------
"""SNDR of a coherently sampled sine, by FFT (no window: the record holds a whole number of periods)."""

import numpy as np


def coherent_bin(samples, cycles=None):
    """The fundamental's bin: given, or the largest bin above DC."""
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    return int(cycles) if cycles else int(np.argmax(spectrum[1:]) + 1)


def sndr_db(samples, cycles=None):
    """Signal to noise-and-distortion ratio in dB: fundamental power over all other bins but DC.

    samples: the record (codes or volts); cycles: sine periods in the record (its bin), if known.
    A record that is not coherent leaks into neighbouring bins and reads low, as it should.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 8:
        raise ValueError("a record of at least 8 samples is needed")
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[0] = 0.0
    if len(samples) % 2 == 0:
        power[-1] /= 2  # the Nyquist bin is counted once in a real spectrum
    fundamental = coherent_bin(samples, cycles)
    if not 0 < fundamental < len(power):
        raise ValueError(f"bin {fundamental} is outside the spectrum")
    signal = power[fundamental]
    rest = power.sum() - signal
    if signal <= 0:
        raise ValueError("no signal in the fundamental's bin")
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def enob(sndr):
    return (sndr - 1.76) / 6.02
