"""Spectra of a bitstream: SNDR in the voice band and harmonic levels."""

import numpy as np

from .waves import WaveError

BAND = (300.0, 3400.0)
# A Hann window spreads a coherent tone over its own bin and one each side.
LOBE = 1


def hann(count):
    """Periodic Hann window."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def power_spectrum(samples):
    """Single-sided power spectrum of a Hann-windowed record, normalised so a full-scale sine reads 0.5."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 64 or not np.all(np.isfinite(samples)):
        raise WaveError("a spectrum needs at least 64 finite samples")
    window = hann(samples.size)
    spectrum = np.fft.rfft((samples - samples.mean()) * window)
    return 2 * np.abs(spectrum) ** 2 / (np.sum(window) ** 2) / 1.5


def _bins(centre, count):
    return [index for index in range(centre - LOBE, centre + LOBE + 1) if 0 < index < count]


def analyse(samples, rate, tone_bin, band=BAND, harmonics=5):
    """SNDR, signal level and harmonic levels (dBc) of a record with a coherent tone in tone_bin."""
    power = power_spectrum(samples)
    width = rate / len(samples)
    low, high = int(np.ceil(band[0] / width)), int(np.floor(band[1] / width))
    if not low <= tone_bin <= high:
        raise WaveError(f"tone bin {tone_bin} is outside the band, bins {low}..{high}")
    signal_bins = _bins(tone_bin, power.size)
    signal = power[signal_bins].sum()
    if signal <= 0:
        raise WaveError("no signal in the tone bin")
    in_band = [index for index in range(low, high + 1) if index not in signal_bins]
    rest = power[in_band].sum()
    levels = {}
    for order in range(2, harmonics + 1):
        bins = _bins(order * tone_bin, power.size)
        if bins:
            levels[order] = 10 * np.log10(max(power[bins].sum(), 1e-30) / signal)
    return {
        "sndr_db": 10 * np.log10(signal / rest) if rest > 0 else np.inf,
        "signal_dbfs": 10 * np.log10(signal / 0.5),
        "harmonics_dbc": levels,
    }
