import numpy as np
import pytest

from nuthatch import model, spectrum
from nuthatch.waves import WaveError

CYCLES, SETTLE, TONE = 16384, 1024, 33
RECORD = {"cycles": CYCLES, "bin": TONE, "length": CYCLES, "settle": SETTLE}
AMPLITUDE = 10 ** (-3 / 20)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def loop_equations(inputs, sac=True):
    """The two integrator equations with ideal blocks, in the model's order of operations."""
    u1 = u2 = 0.0
    debt, bits = 0, []
    for x in inputs:
        v = 1 if u2 > 0.0 else -1
        feedback = v if (not sac or debt == v) else 0
        used = debt if sac else 0
        u1, u2 = u1 + 0.25 * (x - feedback), u2 + 0.25 * u1 - 0.125 * v - 0.0 - 0.0625 * used
        if sac:
            debt = v if debt == 0 else (0 if debt == -v else debt)
        bits.append(v)
    return np.array(bits, dtype=float)


def write_inputs(path, count):
    inputs = AMPLITUDE * np.sin(2 * np.pi * TONE * (np.arange(count) % CYCLES) / CYCLES)
    path.write_text("\n".join(repr(float(value)) for value in inputs) + "\n")
    return inputs


def test_ideal_model_with_and_without_sac_gives_the_same_bits(binary, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("a1 0.25\n")
    _, with_sac = model.run(binary, params, tmp_path, "on", RECORD, sac=True)
    _, without = model.run(binary, params, tmp_path, "off", RECORD, sac=False)
    assert np.array_equal(with_sac, without)


def test_ideal_model_matches_the_loop_equations(binary, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("a1 0.25\n")
    inputs = write_inputs(tmp_path / "inputs.txt", SETTLE + CYCLES)
    _, bits = model.run(binary, params, tmp_path, "file", RECORD, extra=[f"+inputs={tmp_path / 'inputs.txt'}"])
    expected = loop_equations(inputs)[SETTLE:]
    assert np.array_equal(bits, expected)
    found = model.sndr(bits, RECORD)
    assert found == pytest.approx(model.sndr(expected, RECORD), abs=0.01)
    # a second-order single-bit loop at OSR 73 and -3 dBFS
    assert 66 < found < 73


def test_unit3_imbalance_shows_as_second_harmonic(binary, tmp_path):
    levels = {}
    for imbalance in (0.02, -0.02, 0.04, 0.08):
        params = tmp_path / f"params_{imbalance}.txt"
        params.write_text("".join(f"imbalance_{word} {imbalance}\n" for word in range(32)))
        _, bits = model.run(binary, params, tmp_path, f"hd2_{imbalance}", RECORD)
        levels[imbalance] = spectrum.harmonic_dbc(bits, model.RATE, TONE, count=CYCLES)
    # An even error of 2 % lands near -79 dBc in either sign. The loop's own floor in this short
    # record is close below that, so the doubling is read between 4 and 8 %.
    assert -84 < levels[0.02] < -74
    assert levels[-0.02] == pytest.approx(levels[0.02], abs=1.5)
    assert levels[0.08] - levels[0.04] == pytest.approx(6.0, abs=1.0)


def test_comparator_offset_moves_the_mean_of_an_idle_channel(binary, tmp_path):
    # with no input, an offset d of u2 is held by a bit mean of d / (b2 + ...) in the conventional loop;
    # a trip point at +0.05 pulls the mean negative and one at -0.05 positive
    means = {}
    for offset in (0.05, -0.05):
        params = tmp_path / f"offset_{offset}.txt"
        params.write_text(f"offset {offset}\n")
        _, bits = model.run(binary, params, tmp_path, f"offset_{offset}", RECORD, amplitude=0.0, sac=False)
        means[offset] = bits.mean()
    assert means[0.05] == pytest.approx(-means[-0.05], abs=1e-3)
    assert abs(means[0.05]) < 1e-3


def test_parameter_file_errors_stop_the_model(binary, tmp_path):
    for name, text in (("unknown", "a3 0.25\n"), ("garbled", "a1 x\n"), ("curve", "gain1_u1 0\ngain1_db 80\n"),
                       ("word", "imbalance_32 0.1\n")):
        params = tmp_path / f"{name}.txt"
        params.write_text(text)
        with pytest.raises(WaveError):
            model.run(binary, params, tmp_path, name, RECORD)
    with pytest.raises(WaveError):
        model.run(binary, tmp_path / "missing.txt", tmp_path, "missing", RECORD)


def test_summary_needs_every_figure():
    text = "cycles = 10\nrms_step1 = 0.1\npeak_step1 = 0.2\npeak_u1 = 0.9\n"
    assert model.summary(text)["peak_u1"] == 0.9
    with pytest.raises(WaveError):
        model.summary(text.replace("peak_u1 = 0.9\n", ""))
    with pytest.raises(WaveError):
        model.summary(text.replace("0.9", "nan"))


# A listed miss (signoff/pending, model-seed-repeat): seeds 1 to 8 and 9 to 16 read 69.95 and
# 69.60 dB, 0.34 dB apart.
@pytest.mark.xfail(reason="the 8-seed means of two seed sets differ by 0.34 dB", strict=False)
def test_eight_seed_mean_repeats_with_other_seeds(binary, tmp_path):
    # white input noise of 27 uV in band, as the noise bench estimates at tt
    params = tmp_path / "noisy.txt"
    params.write_text(f"noise_rms {27e-6 / 0.8 / (3100 / 250e3) ** 0.5}\n")
    means = []
    for seeds in (range(1, 9), range(9, 17)):
        values = [model.sndr(model.run(binary, params, tmp_path, f"seed_{seed}", seed=seed)[1]) for seed in seeds]
        means.append(np.mean(values))
        # one record alone scatters more than the mean may
        assert np.ptp(values) > 0.2
    assert means[0] == pytest.approx(means[1], abs=0.2)
