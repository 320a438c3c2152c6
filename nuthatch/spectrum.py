"""Spectra of a bitstream: SNDR in the voice band and harmonic levels."""

from pathlib import Path

import numpy as np

from .waves import WaveError

BAND = (300.0, 3400.0)
# A Hann window spreads a coherent tone over its own bin and one each side.
LOBE = 1
# what the window leaves of DC and of the record's mean ends here
FIRST_BIN = LOBE + 1
# The first bins past the lobe must sit this far below the tone bin (dB). A tone half a bin off
# leaves them 14 dB and 31 dB down, while a coherent tone leaves only the noise floor there.
CLEAR_DB = 40.0


def read_bits(path, count):
    """count samples of +1 and -1 from a bit record written as '0' and '1' characters, '1' being +1."""
    path = Path(path)
    if not isinstance(count, (int, np.integer)) or count < 1:
        raise WaveError(f"{path}: bit count {count!r} is not a positive integer")
    if not path.is_file():
        raise WaveError(f"{path}: no such bit record")
    text = path.read_bytes()
    if text.endswith(b"\n"):
        text = text[:-1]
    if not text:
        raise WaveError(f"{path}: empty bit record")
    codes = np.frombuffer(text, dtype=np.uint8)
    bad = np.flatnonzero((codes != ord("0")) & (codes != ord("1")))
    if bad.size:
        raise WaveError(f"{path}: byte {text[bad[0]:bad[0] + 1]!r} at offset {bad[0]} is not a bit")
    if codes.size != count:
        raise WaveError(f"{path}: {codes.size} bits, expected {count}")
    return np.where(codes == ord("1"), 1.0, -1.0)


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


def band_bins(count, rate, band=BAND):
    """First and last bin of the band in a record of count samples: each edge at its nearest bin, never below FIRST_BIN."""
    if count < 1 or rate <= 0 or not band[0] < band[1]:
        raise WaveError(f"no band of {band} in {count} samples at {rate} Hz")
    width = rate / count
    low = max(FIRST_BIN, int(np.floor(band[0] / width + 0.5)))
    high = min(count // 2, int(np.floor(band[1] / width + 0.5)))
    if high < low:
        raise WaveError(f"the band {band[0]:g} to {band[1]:g} Hz holds no bin of a {count}-sample record")
    return low, high


def check_tone(power, tone_bin, low, high):
    """Fail unless tone_bin holds the largest power in bins low..high and both bins just past the lobe are CLEAR_DB down."""
    peak = low + int(np.argmax(power[low:high + 1]))
    if peak != tone_bin:
        raise WaveError(f"the largest in-band power is in bin {peak}, not in the tone bin {tone_bin}")
    limit = power[tone_bin] * 10 ** (-CLEAR_DB / 10)
    for index in (tone_bin - LOBE - 1, tone_bin + LOBE + 1):
        if 0 < index < power.size and power[index] > limit:
            below = 10 * np.log10(power[tone_bin] / power[index])
            raise WaveError(f"the tone is not coherent in the tone bin {tone_bin}, as bin {index} is only {below:.1f} dB below it")


def analyse(samples, rate, tone_bin, band=BAND, harmonics=5, count=None):
    """SNDR, signal level, harmonic levels (dBc) and the band used, for a record with a coherent tone in tone_bin.

    The record must be a power of two long, and exactly count long when count is given.
    """
    size = np.size(samples)
    if count is not None and size != count:
        raise WaveError(f"record of {size} samples, expected {count}")
    if size < 1 or size & (size - 1):
        raise WaveError(f"record of {size} samples is not a power of two")
    power = power_spectrum(samples)
    width = rate / size
    low, high = band_bins(size, rate, band)
    if not low <= tone_bin <= high:
        raise WaveError(f"tone bin {tone_bin} is outside the band, bins {low}..{high}")
    check_tone(power, tone_bin, low, high)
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
        "band_bins": (low, high),
        "band_hz": (low * width, high * width),
    }


def harmonic_dbc(samples, rate, tone_bin, order=2, count=None):
    """Level of one harmonic of the tone in tone_bin, in dBc, with the checks of analyse."""
    if not isinstance(order, (int, np.integer)) or order < 2:
        raise WaveError(f"harmonic order {order!r} is not an integer of 2 or more")
    if (order * tone_bin + LOBE) * 2 >= np.size(samples):
        raise WaveError(f"harmonic {order} of bin {tone_bin} is not below half the rate")
    return analyse(samples, rate, tone_bin, harmonics=order, count=count)["harmonics_dbc"][order]
