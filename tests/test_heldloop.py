import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nuthatch import heldloop
from nuthatch.waves import WaveError

CASES = Path(__file__).parent / "cases"


def two_pole(gain, first_hz, second_hz, frequencies=heldloop.FREQUENCIES):
    s = 2j * np.pi * np.asarray(frequencies)
    return gain / ((1 + s / (2 * np.pi * first_hz)) * (1 + s / (2 * np.pi * second_hz)))


def exact_margin(loop_at, low=1e4, high=1e9):
    frequencies = np.logspace(math.log10(low), math.log10(high), 400001)
    loop = loop_at(frequencies)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return frequencies[index], 180 + phase[index]


# transforms

def test_transform_of_a_decay_is_one_pole():
    time = np.linspace(0, 20e-6, 20001)
    rate = 2 * np.pi * 1e6
    found = heldloop.transform(time, np.exp(-rate * time), [1e5, 1e6, 1e7])
    expected = 1 / (rate + 2j * np.pi * np.array([1e5, 1e6, 1e7]))
    assert np.allclose(found, expected, rtol=1e-3)


def test_transform_of_slope_of_a_step_response():
    time = np.linspace(0, 20e-6, 20001)
    rate = 2 * np.pi * 1e6
    found = heldloop.transform_of_slope(time, 3 * (1 - np.exp(-rate * time)), [1e5, 1e6, 1e7])
    expected = 3 * rate / (rate + 2j * np.pi * np.array([1e5, 1e6, 1e7]))
    assert np.allclose(found, expected, rtol=1e-3)


# margin

def test_margin_of_a_two_pole_loop():
    frequencies = heldloop.FREQUENCIES
    crossover, margin = heldloop.margin(two_pole(1000, 1e4, 20e6), frequencies)
    expected_crossover, expected_margin = exact_margin(lambda f: two_pole(1000, 1e4, 20e6, f))
    assert crossover == pytest.approx(expected_crossover, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    # about 65.6 deg, so a second pole twice as close would read far less
    assert margin == pytest.approx(65.6, abs=0.5)
    assert heldloop.margin(two_pole(1000, 1e4, 10e6))[1] < 55


def test_margin_takes_the_first_fall_through_one():
    loop = two_pole(1000, 1e4, 20e6)
    # a resonance that comes back above 1 after the first crossing
    bump = 1 + 40 * np.exp(-((np.log10(heldloop.FREQUENCIES) - 7.8) / 0.05) ** 2)
    first, _ = heldloop.margin(loop)
    assert heldloop.margin(loop * bump)[0] == pytest.approx(first, rel=1e-9)


def test_margin_fails_without_a_crossing():
    with pytest.raises(WaveError):
        heldloop.margin(two_pole(1e9, 1e8, 1e9))
    with pytest.raises(WaveError):
        heldloop.margin(two_pole(0.5, 1e4, 1e6))
    loop = two_pole(1000, 1e4, 20e6)
    loop[5] = np.nan
    with pytest.raises(WaveError):
        heldloop.margin(loop)


# a loop of known margin, through ngspice

@pytest.fixture(scope="module")
def twopole_log(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for the held-loop test")
    folder = tmp_path_factory.mktemp("twopole")
    run = subprocess.run(["ngspice", "-b", str(CASES / "twopole.sp")], cwd=folder, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stderr
    return run.stdout


def twopole_loop(frequencies):
    s = 2j * np.pi * frequencies
    gm, r1, c1, follower, r2, c2, rf, rin, cin = 0.2e-3, 100e3, 15.915e-12, 10, 1e3, 7.9577e-12, 1e6, 1e6, 0.01e-12
    z_in = rin / (1 + s * rin * cin)
    z_out = 1 / (s * c2 + 1 / (rf + z_in))
    return gm * r1 / (1 + s * r1 * c1) * follower * z_out / (r2 + z_out) * z_in / (rf + z_in)


def test_held_loop_of_a_two_pole_network(twopole_log):
    crossover, margin = heldloop.held_margins(twopole_log)["still"]
    expected_crossover, expected_margin = exact_margin(twopole_loop)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_voltage_injection_alone_would_miss(twopole_log):
    # both sides of the break load it, so the current injection moves the answer
    columns = heldloop.table(twopole_log, list(heldloop.DIFFERENTIAL))
    time, feedback, forward = (columns[name] for name in heldloop.DIFFERENTIAL[:3])
    step, pulse, _ = heldloop.windows(twopole_log)["still"]
    span = (time >= step - heldloop.LEAD) & (time <= pulse)
    tv = -heldloop.transform_of_slope(time[span], feedback[span]) / heldloop.transform_of_slope(time[span], forward[span])
    assert abs(heldloop.margin(tv)[1] - exact_margin(twopole_loop)[1]) > 1


def test_garbled_or_cut_tables_fail(twopole_log):
    lines = twopole_log.splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith("100\t"))
    garbled = lines[:row] + [lines[row].replace("e-", "x-", 1)] + lines[row + 1:]
    with pytest.raises(WaveError):
        heldloop.held_margins("\n".join(garbled))
    with pytest.raises(WaveError):
        heldloop.held_margins(twopole_log.replace("held table end", "held table cut"))
    with pytest.raises(WaveError):
        heldloop.held_margins(twopole_log.replace("held_ifw", "held_other"))
    with pytest.raises(WaveError):
        heldloop.held_margins(twopole_log.replace("held window still 1e-6 5e-6 9e-6", "held window still 5e-6 1e-6 9e-6"))
    with pytest.raises(WaveError):
        heldloop.held_margins(twopole_log.replace("held window still", "window still"))


# the gain sweep and the clocked state

def sweep_line(swing, gain_db, level=None, tail_margin=0.16, tail_current=12e-6):
    output_step = 0.08
    sensed_step = -output_step / 10 ** (gain_db / 20) * heldloop.SENSE_GAIN
    level = swing if level is None else level
    return f"sweep {swing:g} {level} {output_step} {sensed_step} {tail_margin} {tail_current}"


def test_sweep_gains_and_levels():
    log = "\n".join([sweep_line(-0.41, 80.0, -0.412), sweep_line(0.001, 82.0), sweep_line(0.41, 78.5, 0.412)])
    points = heldloop.sweep(log, ["-0.41", "0.001", "0.41"])
    assert [round(point[2], 6) for point in points] == [80.0, 82.0, 78.5]
    assert points[0][1] == pytest.approx(-0.412)


def test_sweep_fails_on_a_missing_point_or_a_wrong_sign():
    log = "\n".join([sweep_line(-0.41, 80.0), sweep_line(0.41, 80.0)])
    with pytest.raises(WaveError):
        heldloop.sweep(log, ["-0.41", "0.001", "0.41"])
    with pytest.raises(WaveError):
        heldloop.sweep("sweep 0.001 0.001 0.08 0.0063 0.16 1.2e-05")
    with pytest.raises(WaveError):
        heldloop.sweep("sweep 0.001 0.001 -0.08 -0.0063 0.16 1.2e-05")
    with pytest.raises(WaveError):
        heldloop.sweep("sweep 0.001 0.001 nan -0.0063 0.16 1.2e-05")
    with pytest.raises(WaveError):
        heldloop.sweep("no sweep here")


def test_clocked_state_must_have_settled():
    assert heldloop.clocked_state("clocked ota1 0.8975 0.8990", "ota1") == pytest.approx((0.899, 0.0015))
    with pytest.raises(WaveError):
        heldloop.clocked_state("clocked ota1 0.880 0.890", "ota1")
    with pytest.raises(WaveError):
        heldloop.clocked_state("clocked ota1 0.950 0.951", "ota1")
    with pytest.raises(WaveError):
        heldloop.clocked_state("clocked ota2 0.899 0.899", "ota1")


def test_ota1_figures_take_the_least_margin_in_both_orders(monkeypatch):
    log = "clocked ota1 0.8990 0.8992\n" + "\n".join(sweep_line(swing, gain) for swing, gain in
                                                  [(-0.41, 80.0), (0.001, 82.0), (0.41, 79.0)])
    for first, second in [(70.0, 90.0), (90.0, 70.0)]:
        margins = {"phase1": (4e6, first), "phase2": (3e6, second), "reset1": (4e6, 85.0), "reset2": (4e6, 95.0)}
        monkeypatch.setattr(heldloop, "held_margins", lambda log, margins=margins: margins)
        figures = heldloop.ota1_figures(log)
        assert figures["pm_deg"] == 70.0
        assert figures["pmr_deg"] == 85.0
        assert figures["crossover2_mhz"] == pytest.approx(3.0)
        assert figures["gain_min_db"] == pytest.approx(79.0)
        assert figures["gain_db"] == pytest.approx(82.0)
    monkeypatch.setattr(heldloop, "held_margins", lambda log: {"phase1": (4e6, 80.0), "phase2": (3e6, 80.0)})
    with pytest.raises(WaveError):
        heldloop.ota1_figures(log)
