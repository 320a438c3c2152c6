import numpy as np
import pytest

from nuthatch import agreebench
from nuthatch.waves import WaveError, read_table
import idealloop
from test_post import write_table

LEVEL, COUNT = 0.3, agreebench.SETTLE + agreebench.COUNT


def test_transistor_steps_of_an_ideal_loop(tmp_path):
    table = read_table(write_table(tmp_path, [(LEVEL, COUNT + 1)]))
    steps, every, inputs, bits = agreebench.transistor_steps(table, 1.8, 0.25)
    u1, _, ideal_bits = idealloop.run(np.full(COUNT + 1, LEVEL))
    assert steps == pytest.approx(np.diff(u1)[:COUNT], abs=1e-6)
    assert bits == pytest.approx(ideal_bits[:COUNT])
    assert every == pytest.approx(0.25 * (LEVEL - ideal_bits[:COUNT]), abs=1e-6)
    # SAC defers or cancels feedback, so its steps are smaller than feedback on every cycle
    assert agreebench.rms(steps) < 0.8 * agreebench.rms(every)


def write_trace(path, u1, bits, header="cycle x u1 u2 bit"):
    lines = [header] + [f"{index} 0.0 {value:.9e} 0.0 {bit}" for index, (value, bit) in enumerate(zip(u1, bits))]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trace_steps_start_from_a_cleared_state(tmp_path):
    path = write_trace(tmp_path / "trace.txt", [0.1, 0.3, 0.2], [1, 0, 1])
    steps, bits = agreebench.trace_steps(path, 3)
    assert steps == pytest.approx([0.1, 0.2, -0.1])
    assert list(bits) == [1.0, -1.0, 1.0]


def test_garbled_or_short_traces_fail(tmp_path):
    with pytest.raises(WaveError):
        agreebench.trace_steps(write_trace(tmp_path / "short.txt", [0.1, 0.3], [1, 0]), 3)
    with pytest.raises(WaveError):
        agreebench.trace_steps(write_trace(tmp_path / "header.txt", [0.1], [1], header="n x u1 u2 bit"), 1)
    path = write_trace(tmp_path / "text.txt", [0.1], [1])
    path.write_text(path.read_text().replace("1.000000000e-01", "x"))
    with pytest.raises(WaveError):
        agreebench.trace_steps(path, 1)
    with pytest.raises(WaveError):
        agreebench.trace_steps(tmp_path / "missing.txt", 1)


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
