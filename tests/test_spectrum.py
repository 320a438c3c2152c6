from pathlib import Path

import numpy as np
import pytest

import idealloop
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


# HD2 at the tester's two record lengths

CASES = Path(__file__).parent / "cases"
LEVEL = 10 ** (-3 / 20)
LENGTHS = [(65536, 131), (1 << 20, 2097)]


def record(count, tone_bin, second_dbc, scale=1.0):
    phase = 2 * np.pi * tone_bin * np.arange(count) / count
    return LEVEL * np.sin(phase) + scale * LEVEL * 10 ** (second_dbc / 20) * np.sin(2 * phase + 0.3)


@pytest.mark.parametrize("count, tone_bin", LENGTHS)
def test_hd2_of_a_minus_3_dbfs_tone(count, tone_bin):
    found = spectrum.harmonic_dbc(record(count, tone_bin, -80.0), RATE, tone_bin, count=count)
    assert found == pytest.approx(-80.0, abs=0.5)


@pytest.mark.parametrize("count, tone_bin", LENGTHS)
@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_doubled_harmonic_reads_6_db_higher(count, tone_bin, first, second):
    levels = [spectrum.harmonic_dbc(record(count, tone_bin, -80.0, scale), RATE, tone_bin) for scale in (first, second)]
    assert levels[1] - levels[0] == pytest.approx(20 * np.log10(second / first), abs=0.2)


def test_third_harmonic_by_order():
    phase = 2 * np.pi * TONE * np.arange(COUNT) / COUNT
    samples = LEVEL * (np.sin(phase) + 1e-3 * np.sin(3 * phase))
    assert spectrum.harmonic_dbc(samples, RATE, TONE, order=3) == pytest.approx(-60.0, abs=0.1)
    assert spectrum.harmonic_dbc(samples, RATE, TONE) < -200
    with pytest.raises(WaveError):
        spectrum.harmonic_dbc(samples, RATE, TONE, order=1)


def test_bitstream_of_the_ideal_loop_reads_its_input_hd2(tmp_path):
    count = 65536
    phase = 2 * np.pi * TONE * np.arange(count + 64) / count
    levels = []
    for scale in (1.0, 2.0):
        inputs = LEVEL * (np.sin(phase) + scale * 10 ** (-70 / 20) * np.sin(2 * phase + 0.3))
        _, _, bits = idealloop.run(inputs)
        path = tmp_path / f"bits{scale:g}.txt"
        path.write_text("".join("1" if bit > 0 else "0" for bit in bits[64:]) + "\n")
        levels.append(spectrum.harmonic_dbc(spectrum.read_bits(path, count), RATE, TONE, count=count))
    assert levels[0] == pytest.approx(-70.0, abs=0.5)
    assert levels[1] == pytest.approx(-63.98, abs=0.5)


# Tones off their bin and records of the wrong length

def test_tone_between_two_bins_fails():
    phase = 2 * np.pi * (TONE + 0.5) * np.arange(COUNT) / COUNT
    for told in (TONE, TONE + 1):
        with pytest.raises(WaveError, match="tone bin"):
            spectrum.harmonic_dbc(LEVEL * np.sin(phase), RATE, told)
    phase = 2 * np.pi * (TONE + 0.2) * np.arange(COUNT) / COUNT
    with pytest.raises(WaveError, match="not coherent"):
        spectrum.harmonic_dbc(LEVEL * np.sin(phase), RATE, TONE)


@pytest.mark.parametrize("count, tone_bin", LENGTHS)
def test_tone_told_a_neighbouring_bin_fails(count, tone_bin):
    samples = record(count, tone_bin, -80.0)
    for told in (tone_bin - 1, tone_bin + 1, tone_bin + 3):
        with pytest.raises(WaveError, match="tone bin"):
            spectrum.harmonic_dbc(samples, RATE, told)
    with pytest.raises(WaveError, match="tone bin"):
        spectrum.analyse(samples, RATE, tone_bin - 1)


def test_record_of_the_wrong_length_fails():
    short = record(COUNT, TONE, -80.0)
    with pytest.raises(WaveError, match="expected 1048576"):
        spectrum.harmonic_dbc(short, RATE, TONE, count=1 << 20)
    with pytest.raises(WaveError, match="expected 65536"):
        spectrum.harmonic_dbc(record(1 << 20, 2097, -80.0), RATE, 2097, count=COUNT)
    with pytest.raises(WaveError, match="power of two"):
        spectrum.harmonic_dbc(short[:-1], RATE, TONE)
    with pytest.raises(WaveError, match="power of two"):
        spectrum.analyse(short[:-1], RATE, TONE, count=COUNT - 1)


# Bit records

PATTERN = [1, 1, 1, -1, -1, 1, -1, -1, -1, -1, 1, -1, 1, 1, -1, 1]


def test_bit_record_reads_back_exactly(tmp_path):
    assert spectrum.read_bits(CASES / "pattern_bits.txt", 16).tolist() == PATTERN
    bare = tmp_path / "bare.txt"
    bare.write_text("0001")
    assert spectrum.read_bits(bare, 4).tolist() == [-1, -1, -1, 1]


def test_garbled_bit_record_fails():
    with pytest.raises(WaveError, match="b'O' at offset 7"):
        spectrum.read_bits(CASES / "garbled_bits.txt", 16)


@pytest.mark.parametrize("text", ["", "\n", "0101\n\n", "0101\r\n", "0 101", "\n0101", "0101 "])
def test_malformed_bit_record_fails(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_bytes(text.encode())
    with pytest.raises(WaveError):
        spectrum.read_bits(path, len(text.strip()) or 1)


def test_bit_record_of_the_wrong_length_or_missing_fails(tmp_path):
    for count in (15, 17):
        with pytest.raises(WaveError, match=f"16 bits, expected {count}"):
            spectrum.read_bits(CASES / "pattern_bits.txt", count)
    with pytest.raises(WaveError, match="no such"):
        spectrum.read_bits(tmp_path / "missing.txt", 16)
    with pytest.raises(WaveError):
        spectrum.read_bits(CASES / "pattern_bits.txt", 0)


# Band edges

SHORT = 2048


def with_spur(count, tone_bin, spur_bin, spur_dbc=-40.0, floor=0.0):
    """A -6 dBFS coherent tone, a coherent spur spur_dbc below it and an optional white floor."""
    phase = 2 * np.pi * np.arange(count) / count
    record = 0.5 * np.sin(tone_bin * phase)
    if spur_bin is not None:
        record = record + 0.5 * 10 ** (spur_dbc / 20) * np.sin(spur_bin * phase + 0.4)
    return record + floor * np.random.default_rng(3).standard_normal(count)


@pytest.mark.parametrize("count, edges", [(SHORT, (2, 14)), (COUNT, (39, 446)), (1 << 20, (629, 7130)), (512, (2, 3))])
def test_band_edges_go_to_the_nearest_bin_and_not_below_bin_2(count, edges):
    assert spectrum.band_bins(count, RATE) == edges
    found = spectrum.analyse(with_spur(count, edges[0] + 1, None), RATE, edges[0] + 1)
    width = RATE / count
    assert found["band_bins"] == edges
    assert found["band_hz"] == pytest.approx((edges[0] * width, edges[1] * width))


def test_band_that_holds_no_bin_fails():
    with pytest.raises(WaveError):
        spectrum.band_bins(64, RATE)
    with pytest.raises(WaveError):
        spectrum.band_bins(SHORT, RATE, band=(3400.0, 300.0))


@pytest.mark.parametrize("count", [SHORT, COUNT])
def test_tone_just_inside_each_edge_is_taken_and_just_outside_is_refused(count):
    low, high = spectrum.band_bins(count, RATE)
    for inside in (low, high):
        assert spectrum.analyse(with_spur(count, inside, None), RATE, inside)["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)
    for outside in (low - 1, high + 1):
        with pytest.raises(WaveError, match="outside the band"):
            spectrum.analyse(with_spur(count, outside, None), RATE, outside)


@pytest.mark.parametrize("count, tone_bin", [(SHORT, 5), (COUNT, 131)])
def test_spur_at_each_edge_counts_and_one_past_the_lobe_does_not(count, tone_bin):
    # A coherent spur puts 1, 1/4 and 1/4 of its power (over 1.5) into its bin and the two beside it,
    # so at an edge bin the band holds 5/6 of it, one bin out 1/6, and two bins out none.
    low, high = spectrum.band_bins(count, RATE)
    at_edge = 40 - 10 * np.log10(5 / 6)
    one_out = 40 - 10 * np.log10(1 / 6)
    for edge, outward in ((high, 1), (low, -1)):
        if edge + outward < 1:
            continue
        sndr = lambda spur: spectrum.analyse(with_spur(count, tone_bin, spur), RATE, tone_bin)["sndr_db"]
        assert sndr(edge) == pytest.approx(at_edge, abs=0.01)
        assert sndr(edge + outward) == pytest.approx(one_out, abs=0.01)
        assert sndr(edge + 2 * outward) > 150


def test_top_bin_of_a_short_record_is_in_the_band():
    # 3400 Hz is bin 13.9 of 2048 samples at 500 kHz; rounding inward would stop at bin 13
    assert spectrum.analyse(with_spur(SHORT, 5, 14), RATE, 5)["sndr_db"] == pytest.approx(40 - 10 * np.log10(5 / 6), abs=0.01)


def test_low_frequency_tone_stays_out_of_the_band():
    # 100 Hz (bin 13 of 65536) at -6 dBc beside a floor that sets the SNDR near 60 dB
    floor = 0.5 / np.sqrt(2) * 10 ** (-60 / 20) / np.sqrt((3400 - 300) / 250e3)
    plain = spectrum.analyse(with_spur(COUNT, TONE, None, floor=floor), RATE, TONE)["sndr_db"]
    hum = spectrum.analyse(with_spur(COUNT, TONE, 13, spur_dbc=-6.0, floor=floor), RATE, TONE)["sndr_db"]
    assert plain == pytest.approx(60.0, abs=0.5)
    assert hum == pytest.approx(plain, abs=0.01)
    # the same tone at 400 Hz, inside the band, takes the SNDR down to about 6 dB
    inside = spectrum.analyse(with_spur(COUNT, TONE, 52, spur_dbc=-6.0, floor=floor), RATE, TONE)["sndr_db"]
    assert inside == pytest.approx(6.0, abs=0.1)


def test_short_record_with_a_dc_offset_reads_as_without():
    plain = spectrum.analyse(with_spur(SHORT, 5, 14), RATE, 5)["sndr_db"]
    assert spectrum.analyse(with_spur(SHORT, 5, 14) + 0.3, RATE, 5)["sndr_db"] == pytest.approx(plain, abs=1e-9)
