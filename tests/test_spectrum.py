import numpy as np
import pytest

from nuthatch import spectrum
from nuthatch.waves import WaveError

RATE = 500e3
COUNT = 65536
TONE = 131


def tone(amplitude, second=0.0, third=0.0, noise=0.0, seed=1):
    n = np.arange(COUNT)
    phase = 2 * np.pi * TONE * n / COUNT
    record = amplitude * np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase + 0.7)
    return record + noise * np.random.default_rng(seed).standard_normal(COUNT)


def test_signal_level_of_a_half_scale_sine():
    found = spectrum.analyse(tone(0.5), RATE, TONE)
    assert found["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)


def test_second_and_third_harmonics_read_apart():
    found = spectrum.analyse(tone(0.5, second=0.5e-3, third=0.5e-2), RATE, TONE)
    assert found["harmonics_dbc"][2] == pytest.approx(-60.0, abs=0.1)
    assert found["harmonics_dbc"][3] == pytest.approx(-40.0, abs=0.1)
    swapped = spectrum.analyse(tone(0.5, second=0.5e-2, third=0.5e-3), RATE, TONE)
    assert swapped["harmonics_dbc"][2] == pytest.approx(-40.0, abs=0.1)
    assert swapped["harmonics_dbc"][3] == pytest.approx(-60.0, abs=0.1)


def test_sndr_of_white_noise_in_the_band():
    # White noise of rms s puts s^2 (3100 / 250000) into the band, so SNDR = 10 log10(0.125 / that).
    rms = 1e-2
    found = spectrum.analyse(tone(0.5, noise=rms), RATE, TONE)
    expected = 10 * np.log10(0.125 / (rms ** 2 * 3100 / 250e3))
    assert found["sndr_db"] == pytest.approx(expected, abs=0.5)


def test_sndr_counts_in_band_harmonics():
    found = spectrum.analyse(tone(0.5, second=0.5e-3), RATE, TONE)
    assert found["sndr_db"] == pytest.approx(60.0, abs=0.2)


def test_tone_outside_the_band_fails():
    with pytest.raises(WaveError):
        spectrum.analyse(tone(0.5), RATE, 2)


def test_short_or_broken_record_fails():
    with pytest.raises(WaveError):
        spectrum.analyse(np.ones(10), RATE, 1)
    broken = tone(0.5)
    broken[5] = np.nan
    with pytest.raises(WaveError):
        spectrum.analyse(broken, RATE, TONE)
