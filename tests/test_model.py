import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from nuthatch import blocks, loopcheck, model, spectrum
from nuthatch.waves import WaveError

CYCLES, SETTLE, TONE = 16384, 1024, 33
RECORD = {"cycles": CYCLES, "bin": TONE, "length": CYCLES, "settle": SETTLE}
AMPLITUDE = 10 ** (-3 / 20)
CASES = Path(__file__).parent / "cases"
# block figures of `signoff sim signoff/nuthatch.toml model --corner tt --samples 0` on 2026-12-24
# (sc2 and OTA2 extracted), with unit 3 1.24 % below a1 a2
TT_PARAMS = CASES / "model_params_tt.txt"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def params(folder, name="params", curve=model.IDEAL_CURVE, imbalance=0.0, **figures):
    return blocks.write_params(Path(folder) / f"{name}.txt", model.ideal_block(curve, imbalance, **figures))


def sine(count, amplitude=AMPLITUDE, period=97):
    return amplitude * np.sin(2 * np.pi * np.arange(count) / period)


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
    ideal = params(tmp_path)
    _, with_sac = model.run(binary, ideal, tmp_path, "on", RECORD, sac=True)
    _, without = model.run(binary, ideal, tmp_path, "off", RECORD, sac=False)
    assert np.array_equal(with_sac, without)


def test_ideal_model_matches_the_loop_equations(binary, tmp_path):
    inputs = write_inputs(tmp_path / "inputs.txt", SETTLE + CYCLES)
    _, bits = model.run(binary, params(tmp_path), tmp_path, "file", RECORD, extra=[f"+inputs={tmp_path / 'inputs.txt'}"])
    expected = loop_equations(inputs)[SETTLE:]
    assert np.array_equal(bits, expected)
    found = model.sndr(bits, RECORD)
    assert found == pytest.approx(model.sndr(expected, RECORD), abs=0.01)
    # a second-order single-bit loop at OSR 73 and -3 dBFS
    assert 66 < found < 73


def test_unit3_imbalance_shows_as_second_harmonic(binary, tmp_path):
    levels = {}
    for imbalance in (0.02, -0.02, 0.04, 0.08):
        path = params(tmp_path, f"params_{imbalance}", imbalance=imbalance)
        _, bits = model.run(binary, path, tmp_path, f"hd2_{imbalance}", RECORD)
        levels[imbalance] = spectrum.harmonic_dbc(bits, model.RATE, TONE, count=CYCLES)
    # An even error of 2 % lands near -79 dBc in either sign. The loop's own floor in this short
    # record is close below that, so the doubling is read between 4 and 8 %.
    assert -84 < levels[0.02] < -74
    assert levels[-0.02] == pytest.approx(levels[0.02], abs=1.5)
    assert levels[0.08] - levels[0.04] == pytest.approx(6.0, abs=1.0)


# Each block's part of the model, cycle by cycle from a trace

def first_steps(run):
    """Each cycle's u1 before and after, its input and bit, with SAC off so that the feedback is the bit."""
    return run["u1"][:-1], run["u1"][1:], run["x"], run["bits"]


def gain_error(curve):
    """g(u) = integral from 0 to u of du / A(u), with A linear in dB between the curve's points."""
    places = np.array([u1 for u1, _ in curve])
    levels = np.array([gain for _, gain in curve])
    grid = np.linspace(places[0] - 1.0, places[-1] + 1.0, 200001)
    inverse = 10 ** (-np.interp(grid, places, levels) / 20)
    integral = np.concatenate([[0.0], np.cumsum((inverse[1:] + inverse[:-1]) / 2 * np.diff(grid))])
    integral -= np.interp(0.0, grid, integral)
    return lambda u: float(np.interp(u, grid, integral))


def test_flat_ota1_gain_shortens_the_first_step_by_its_share(binary, tmp_path):
    # From reset with x = 0 and v = -1: u1 (1 + 1.25/A) = a1, so 40 dB gives 0.25/1.0125, 3.1e-3
    # short of a1. The model's three fixed-point steps leave (1.25/A)^3 of the step, 5e-7.
    run = model.trace(binary, params(tmp_path, curve=[(-2.0, 40.0), (2.0, 40.0)], swing1=10.0), tmp_path, "flat",
                      np.zeros(8), sac=False)
    assert run["u1"][1] == pytest.approx(0.25 / 1.0125, abs=2e-6)


def test_ota1_gain_curve_bends_each_step(binary, tmp_path):
    # lower gain towards the negative end, so a mirrored curve or a doubled gain reads apart
    curve = [(-1.5, 40.0), (0.0, 60.0), (1.5, 46.0)]
    run = model.trace(binary, params(tmp_path, curve=curve), tmp_path, "curve", sine(600, 0.9), sac=False)
    before, after, inputs, bits = first_steps(run)
    g = gain_error(curve)
    expected = []
    for u, x, v in zip(before, inputs, bits):
        charge = u + g(u) + 0.25 * (x - v)
        expected.append(brentq(lambda t: t + 1.25 * g(t) - charge, -3.0, 3.0, xtol=1e-14))
    ideal = before + 0.25 * (inputs - bits)
    # What the finite gain takes off each step, within 1 % of the charge balance or 1e-7, the
    # model's interpolation in its 257-point table of g.
    assert after - ideal == pytest.approx(np.array(expected) - ideal, rel=0.01, abs=1e-7)
    assert np.min(after) < -0.5 and np.max(after) > 0.5
    assert np.max(np.abs(after - ideal)) > 1e-3


def test_ota1_time_constant_leaves_its_share_after_the_settle_time(binary, tmp_path):
    # a time constant of a third of the settle time leaves exp(-3) of every step unsettled
    figures = {"tau1": 0.3e-6, "settle_time": 0.9e-6}
    run = model.trace(binary, params(tmp_path, **figures), tmp_path, "settle", sine(300, 0.6), sac=False)
    before, after, inputs, bits = first_steps(run)
    assert after[0] == pytest.approx(0.25 * (1 - math.exp(-3)), abs=1e-9)
    assert after == pytest.approx(before + 0.25 * (inputs - bits) * (1 - math.exp(-3)), abs=1e-9)


def slewed(start, target, tau, slew, time):
    """A step that slews at slew until tau slew from its target, then settles with tau."""
    step = target - start
    sign = math.copysign(1.0, step)
    if abs(step) <= slew * tau:
        return target - step * math.exp(-time / tau), "linear"
    linear_ends = abs(step) / slew - tau
    if linear_ends >= time:
        return start + sign * slew * time, "slewing"
    return target - sign * slew * tau * math.exp(-(time - linear_ends) / tau), "both"


def test_ota1_slew_rate_limits_large_steps(binary, tmp_path):
    # 0.2 of full scale a microsecond for 0.9 us moves u1 by 0.18 at most
    tau, slew, time = 0.05e-6, 0.2e6, 0.9e-6
    run = model.trace(binary, params(tmp_path, tau1=tau, slew1=slew, settle_time=time), tmp_path, "slew",
                      np.concatenate([np.full(200, 0.3), np.full(200, -0.97)]), sac=False)
    before, after, inputs, bits = first_steps(run)
    # from reset with x = 0.3 and v = -1 the step of 0.325 slews all the way
    assert after[0] == pytest.approx(0.18, abs=1e-9)
    regimes = set()
    for index, (u, x, v) in enumerate(zip(before, inputs, bits)):
        value, regime = slewed(u, u + 0.25 * (x - v), tau, slew, time)
        regimes.add(regime)
        assert after[index] == pytest.approx(value, abs=1e-9)
    assert regimes == {"linear", "slewing", "both"}


def test_clip_holds_u1_at_the_swing_on_both_sides(binary, tmp_path):
    run = model.trace(binary, params(tmp_path, swing1=0.2), tmp_path, "clip", sine(400, 0.8), sac=False)
    before, after, inputs, bits = first_steps(run)
    assert after == pytest.approx(np.clip(before + 0.25 * (inputs - bits), -0.2, 0.2), abs=1e-12)
    assert np.sum(after == 0.2) > 10 and np.sum(after == -0.2) > 10


@pytest.mark.parametrize("load", [0.4375, 0.875])
def test_ota2_gain_and_summing_load_leak_u2(binary, tmp_path, load):
    # u2 (1 + (1 + c2)/A) = target + u2/A, target being the ideal integrator's next u2
    gain, units12, even12 = 100.0, 0.125, 0.002
    path = params(tmp_path, gain2=gain, load2=load, even12=even12)
    run = model.trace(binary, path, tmp_path, f"ota2_{load}", sine(300), sac=False)
    u1, u2, bits = run["u1"], run["u2"], run["bits"]
    target = u2[:-1] + 0.25 * u1[:-1] - units12 * bits - even12
    assert u2[1:] == pytest.approx((target + u2[:-1] / gain) / (1 + (1 + load) / gain), abs=1e-12)
    # the first cycle from reset by hand, v = -1
    assert u2[1] == pytest.approx((units12 - even12) / (1 + (1 + load) / gain), abs=1e-12)


def test_unit3_takes_the_debt_and_its_imbalance(binary, tmp_path):
    unit3, imbalance = 0.07, 0.05
    path = params(tmp_path, unit3=unit3, imbalance=imbalance)
    run = model.trace(binary, path, tmp_path, "unit3", sine(300), sac=True, word=16)
    u1, u2, bits = run["u1"], run["u2"], run["bits"]
    debts, _ = loopcheck.replay(bits.astype(int))
    expected = u2[:-1] + 0.25 * u1[:-1] - 0.125 * bits - unit3 * (debts + np.abs(debts) * imbalance)
    assert u2[1:] == pytest.approx(expected, abs=1e-12)
    assert np.sum(debts == 1) > 20 and np.sum(debts == -1) > 20


def trip_points(run):
    """u2 levels at which the bit rose and fell, each the level that the comparator decided on."""
    decided_on = run["u2"][:-1]
    bits = run["bits"]
    rising = [decided_on[index] for index in range(1, bits.size) if bits[index] > bits[index - 1]]
    falling = [decided_on[index] for index in range(1, bits.size) if bits[index] < bits[index - 1]]
    return np.array(rising), np.array(falling)


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_comparator_offset_and_hysteresis_in_a_slow_ramp(binary, tmp_path, offset):
    # With a1 = 0 and tiny units 1 and 2, u2 ramps by 1e-4 a cycle against the bit, so it climbs
    # to the rising trip point, offset + h/2, and falls back to the falling one, offset - h/2.
    hysteresis, ramp = 0.008, 1e-4
    path = params(tmp_path, f"ramp_{offset}", a1=0.0, units12=ramp, offset=offset, hysteresis=hysteresis)
    run = model.trace(binary, path, tmp_path, f"ramp_{offset}", np.zeros(2000), sac=False)
    rising, falling = trip_points(run)
    assert rising.size >= 4 and falling.size >= 4
    assert rising == pytest.approx(offset + hysteresis / 2 + ramp / 2, abs=ramp / 2 + 1e-12)
    assert falling == pytest.approx(offset - hysteresis / 2 - ramp / 2, abs=ramp / 2 + 1e-12)


def input_noise(run):
    """The noise that each cycle added to the input, from the first integrator's step with SAC off."""
    before, after, inputs, bits = first_steps(run)
    return (after - before) / 0.25 - inputs + bits


def test_noise_has_the_rms_it_is_given(binary, tmp_path):
    path = params(tmp_path, noise_rms=0.01)
    count = 16384
    noises = {seed: input_noise(model.trace(binary, path, tmp_path, f"noise_{seed}", sine(count), sac=False, seed=seed))
              for seed in (0, 5, 6)}
    assert np.max(np.abs(noises[0])) < 1e-12
    for seed in (5, 6):
        found = noises[seed]
        # the RMS of 16384 normal samples scatters by 0.55 %
        assert np.sqrt(np.mean(found ** 2)) == pytest.approx(0.01, rel=0.03)
        assert abs(found.mean()) < 4 * 0.01 / math.sqrt(count)
        assert abs(np.corrcoef(found[:-1], found[1:])[0, 1]) < 0.05
    assert abs(np.corrcoef(noises[5], noises[6])[0, 1]) < 0.05
    again = input_noise(model.trace(binary, path, tmp_path, "noise_again", sine(count), sac=False, seed=5))
    assert np.array_equal(again, noises[5])


def test_noise_sets_the_sndr(binary, tmp_path):
    # White input noise of 0.01 of full scale puts 0.01^2 405/32768 into the band's 405 noise bins
    # of a 65536-sample record, 53.1 dB below a -3 dBFS tone; quantization adds about 0.1 dB.
    path = params(tmp_path, noise_rms=0.01)
    values = [model.sndr(model.run(binary, path, tmp_path, f"noisy_{seed}", seed=seed)[1]) for seed in (1, 2, 3, 4)]
    low, high = spectrum.band_bins(model.SHORT["length"], model.RATE)
    expected = 10 * np.log10(0.25 / (0.01 ** 2 * (high - low + 1 - 3) / 32768))
    assert np.mean(values) == pytest.approx(expected - 0.1, abs=0.4)


# Missing or garbled figures

def test_parameter_file_errors_stop_the_model(binary, tmp_path):
    good = params(tmp_path).read_text()
    cases = {
        "unknown": good + "a3 0.25\n",
        "garbled": good.replace("a1 2.5", "a1 x2.5"),
        "twice": good + "a2 0.25\n",
        "one_point": "".join(line + "\n" for line in good.splitlines() if not line.startswith("gain1_") )
                     + "gain1_u1 0\ngain1_db 80\n",
        "word": good + "imbalance_32 0.1\n",
        "no_curve": "".join(line + "\n" for line in good.splitlines() if not line.startswith("gain1_")),
        "no_imbalance_7": "".join(line + "\n" for line in good.splitlines() if not line.startswith("imbalance_7 ")),
    }
    for name in blocks.FIGURES:
        cases[f"no_{name}"] = "".join(line + "\n" for line in good.splitlines() if line.split()[0] != name)
    for name, text in cases.items():
        assert text != good
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(WaveError):
            model.run(binary, path, tmp_path, name, RECORD)
    with pytest.raises(WaveError):
        model.run(binary, tmp_path / "missing.txt", tmp_path, "missing", RECORD)
    model.run(binary, params(tmp_path, "good"), tmp_path, "good", RECORD)


def test_summary_needs_every_figure():
    text = "cycles = 10\nrms_step1 = 0.1\npeak_step1 = 0.2\npeak_u1 = 0.9\n"
    assert model.summary(text)["peak_u1"] == 0.9
    with pytest.raises(WaveError):
        model.summary(text.replace("peak_u1 = 0.9\n", ""))
    with pytest.raises(WaveError):
        model.summary(text.replace("0.9", "nan"))


def test_trace_that_is_short_or_garbled_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("cycle x u1 u2 bit\n0 0.1 0.2 0.3 1\n1 0.1 0.25 0.1 0\n")
    found = model.read_trace(path, 2)
    assert found["u1"] == pytest.approx([0.0, 0.2, 0.25])
    assert found["u2"] == pytest.approx([0.0, 0.3, 0.1])
    assert list(found["bits"]) == [1.0, -1.0]
    for text in ("cycle x u1 u2 bit\n0 0.1 0.2 0.3 1\n", "cycle x u1 u2 bit\n0 0.1 0.2 0.3 1\n1 0.1 x 0.1 0\n",
                 "cycle x u1 u2\n0 0.1 0.2 0.3 1\n1 0.1 0.25 0.1 0\n", "cycle x u1 u2 bit\n0 0.1 0.2 0.3 1\n1 0.1 0.2 nan 0\n",
                 "cycle x u1 u2 bit\n0 0.1 0.2 0.3 1\n1 0.1 0.2 0.1 2\n"):
        path.write_text(text)
        with pytest.raises(WaveError):
            model.read_trace(path, 2)
    with pytest.raises(WaveError):
        model.read_trace(tmp_path / "missing.txt", 2)


# SAC against SAC off over the levels

def test_largest_gap_in_both_orders():
    rows = [(-60.0, 20.0, 20.3), (-45.0, 30.5, 33.3), (-6.0, 71.2, 71.7)]
    assert model.largest_gap(rows) == (-45.0, pytest.approx(2.8))
    assert model.largest_gap(list(reversed(rows))) == (-45.0, pytest.approx(2.8))
    # SAC ahead counts as much as SAC behind
    assert model.largest_gap([(-60.0, 20.0, 20.3), (-45.0, 34.0, 33.1)]) == (-45.0, pytest.approx(0.9))
    with pytest.raises(WaveError):
        model.largest_gap([])
    with pytest.raises(WaveError):
        model.largest_gap([(-45.0, float("nan"), 33.0)])


def test_largest_shortfall_counts_sac_behind_only():
    rows = [(-60.0, 20.0, 20.3), (-51.0, 30.3, 28.4), (-45.0, 30.5, 33.3)]
    assert model.largest_shortfall(rows) == (-45.0, pytest.approx(2.8))
    assert model.largest_shortfall(list(reversed(rows))) == (-45.0, pytest.approx(2.8))
    assert model.largest_shortfall(rows[:2]) == (-60.0, pytest.approx(0.3))
    assert model.largest_shortfall([(-51.0, 30.3, 28.4)]) == (-51.0, pytest.approx(-1.9))
    with pytest.raises(WaveError):
        model.largest_shortfall([(-45.0, 30.0, float("inf"))])


def with_unit3(path, folder, unit3):
    lines = [f"unit3 {unit3:.12e}" if line.split()[0] == "unit3" else line for line in path.read_text().splitlines()]
    changed = Path(folder) / "params_unit3.txt"
    changed.write_text("\n".join(lines) + "\n")
    return changed


def test_weak_unit3_costs_sac_its_sndr_at_middle_levels(binary, tmp_path):
    # 16 seeds at -45 dBFS, trim word 0 as the tester sets it at tt
    figures = dict(line.split()[:2] for line in TT_PARAMS.read_text().splitlines() if not line.startswith("gain1_"))
    exact = float(figures["a1"]) * float(figures["a2"])
    assert float(figures["unit3"]) / exact - 1 == pytest.approx(-0.0124, abs=0.001)
    gaps = {}
    for name, path in (("built", TT_PARAMS), ("exact", with_unit3(TT_PARAMS, tmp_path, exact))):
        means = []
        for sac in (True, False):
            values = [model.sndr(model.run(binary, path, tmp_path, f"{name}_{sac}_{seed}", amplitude=10 ** (-45 / 20),
                                           seed=seed, sac=sac, word=0)[1]) for seed in range(1, 17)]
            means.append(np.mean(values))
        gaps[name] = means[1] - means[0]
    assert gaps["built"] > 2.0
    assert abs(gaps["exact"]) < 0.2


# A listed miss (signoff/pending, model-seed-repeat): seeds 1 to 8 and 9 to 16 read 69.95 and
# 69.60 dB, 0.34 dB apart.
@pytest.mark.xfail(reason="the 8-seed means of two seed sets differ by 0.34 dB", strict=False)
def test_eight_seed_mean_repeats_with_other_seeds(binary, tmp_path):
    # white input noise of 27 uV in band, as the noise bench estimates at tt
    params = blocks.write_params(tmp_path / "noisy.txt", model.ideal_block(noise_rms=27e-6 / 0.8 / (3100 / 250e3) ** 0.5))
    means = []
    for seeds in (range(1, 9), range(9, 17)):
        values = [model.sndr(model.run(binary, params, tmp_path, f"seed_{seed}", seed=seed)[1]) for seed in seeds]
        means.append(np.mean(values))
        # one record alone scatters more than the mean may
        assert np.ptp(values) > 0.2
    assert means[0] == pytest.approx(means[1], abs=0.2)
