import tomllib
from pathlib import Path

import numpy as np
import pytest

from nuthatch import agreebench, blocks, model
from nuthatch.waves import WaveError, read_table
import idealloop
from test_post import write_table

LEVEL, COUNT = 0.3, agreebench.SETTLE + agreebench.COUNT
ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def row_limit(name):
    rows = tomllib.loads((ROOT / "signoff" / "nuthatch.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


LIMIT = row_limit("agree_step2_loop_error")


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def test_transistor_cycles_of_an_ideal_loop(tmp_path):
    table = read_table(write_table(tmp_path, [(LEVEL, COUNT + 1)]))
    cycles = agreebench.transistor_cycles(table, 1.8)
    u1, u2, ideal_bits = idealloop.run(np.full(COUNT + 1, LEVEL))
    assert cycles["u1"] == pytest.approx(u1[: COUNT + 1], abs=1e-6)
    assert cycles["u2"] == pytest.approx(u2[: COUNT + 1], abs=1e-6)
    assert cycles["bits"] == pytest.approx(ideal_bits[:COUNT])
    every = agreebench.every_cycle_steps(cycles, 0.25)
    assert every == pytest.approx(0.25 * (LEVEL - ideal_bits[:COUNT]), abs=1e-6)
    # SAC defers or cancels feedback, so its steps are smaller than feedback on every cycle
    assert agreebench.rms(np.diff(cycles["u1"])) < 0.8 * agreebench.rms(every)
    assert agreebench.second_stage_error_pct(cycles) < 1e-3


@pytest.mark.parametrize("unit3", [0.0, 2.0, -1.0])
def test_second_stage_error_sees_a_dead_doubled_or_flipped_unit3_on_the_transistors(tmp_path, unit3):
    table = read_table(write_table(tmp_path, [(LEVEL, COUNT + 1)], unit3=unit3))
    assert agreebench.second_stage_error_pct(agreebench.transistor_cycles(table, 1.8)) > 2 * LIMIT


def agree_input():
    """The agree bench's tone, -3 dBFS at 3906.25 Hz from the end of reset, as the cycles sample it."""
    times = (np.arange(COUNT) + 1.5) * 2e-6 - 2.5e-6
    return 10 ** (-3 / 20) * np.sin(2 * np.pi * 3906.25 * times)


def with_unit3(path, folder, name, unit3):
    lines = [f"unit3 {unit3:.12e}" if line.split()[0] == "unit3" else line for line in path.read_text().splitlines()]
    changed = Path(folder) / f"{name}.txt"
    changed.write_text("\n".join(lines) + "\n")
    return changed


@pytest.mark.parametrize("source", ["ideal", "tt"])
def test_second_stage_error_sees_each_unit3_slip_in_the_model(binary, tmp_path, source):
    base = CASES / "model_params_tt.txt" if source == "tt" else blocks.write_params(tmp_path / "ideal.txt", model.ideal_block())
    figures = dict(line.split()[:2] for line in base.read_text().splitlines())
    debt = float(figures["a1"]) * float(figures["a2"])
    errors = {}
    for name, unit3 in (("built", float(figures["unit3"])), ("dead", 0.0), ("doubled", 2 * debt), ("flipped", -debt)):
        path = with_unit3(base, tmp_path, name, unit3)
        run = model.trace(binary, path, tmp_path, name, agree_input(), sac=True, word=agreebench.BENCH_WORD)
        errors[name] = agreebench.second_stage_error_pct(run)
    # the design meets the row with a margin of three, and each slip misses it
    assert errors["built"] < LIMIT / 3
    for slip in ("dead", "doubled", "flipped"):
        assert errors[slip] > 2 * LIMIT


def test_worse_second_stage_in_both_orders():
    assert agreebench.worse_second_stage(0.07, 0.05) == 0.07
    assert agreebench.worse_second_stage(0.05, 0.07) == 0.07


def test_step_error_in_both_orders():
    assert agreebench.step_error_pct(0.11, 0.10) == pytest.approx(10.0)
    assert agreebench.step_error_pct(0.09, 0.10) == pytest.approx(10.0)
    assert agreebench.step_error_pct(0.10, 0.11) == pytest.approx(100 / 11)
    with pytest.raises(WaveError):
        agreebench.step_error_pct(0.1, 0.0)


def test_rms_of_a_known_signal_and_of_nothing():
    assert agreebench.rms([3.0, -4.0]) == pytest.approx(np.sqrt(12.5))
    with pytest.raises(WaveError):
        agreebench.rms([])
    with pytest.raises(WaveError):
        agreebench.rms([1.0, np.nan])
