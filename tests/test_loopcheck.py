import numpy as np
import pytest

from nuthatch import loopcheck
from nuthatch.waves import WaveError
import idealloop


def test_rule_matches_the_table():
    assert loopcheck.next_debt(0, 1) == 1
    assert loopcheck.next_debt(0, -1) == -1
    assert loopcheck.next_debt(-1, 1) == 0
    assert loopcheck.next_debt(1, -1) == 0
    assert loopcheck.next_debt(1, 1) == 1
    assert loopcheck.next_debt(-1, -1) == -1


def test_replay_feedback_and_debt():
    debts, feedback = loopcheck.replay(np.array([1, 1, -1, -1, -1, 1]))
    assert list(debts) == [0, 1, 1, 0, -1, -1]
    assert list(feedback) == [0, 1, 0, 0, -1, 0]
    debts, feedback = loopcheck.replay(np.array([1, -1]), sac_enabled=False)
    assert list(debts) == [0, 0] and list(feedback) == [1, -1]


@pytest.mark.parametrize("level", [-0.85, -0.25, 0.25, 0.5, 0.85])
def test_ideal_loop_has_no_step_error(level):
    inputs = np.full(200, level)
    u1, u2, bits = idealloop.run(inputs)
    error1, error2 = loopcheck.step_errors(u1, u2, bits, np.append(inputs, level), skip=32)
    assert error1 < 1e-9 and error2 < 1e-9


def test_dead_unit_three_is_seen():
    inputs = np.full(200, 0.5)
    u1, u2, bits = idealloop.run(inputs, unit3=0.0)
    error1, error2 = loopcheck.step_errors(u1, u2, bits, np.append(inputs, 0.5), skip=32)
    assert error1 < 1e-9
    assert error2 > 2.0


def test_swapped_unit_three_sign_is_seen():
    inputs = np.full(200, 0.5)
    u1, u2, bits = idealloop.run(inputs, unit3_sign=-1.0)
    assert loopcheck.step_errors(u1, u2, bits, np.append(inputs, 0.5), skip=32)[1] > 5.0


def test_half_sized_unit_three_is_seen():
    inputs = np.full(200, 0.25)
    u1, u2, bits = idealloop.run(inputs, unit3=0.5)
    assert loopcheck.step_errors(u1, u2, bits, np.append(inputs, 0.25), skip=32)[1] > 1.0


def test_first_stage_without_sac_is_seen():
    inputs = np.full(200, 0.5)
    u1, u2, bits = idealloop.run(inputs, sac=False)
    error1, _ = loopcheck.step_errors(u1, u2, bits, np.append(inputs, 0.5), skip=32)
    assert error1 > 5.0
    assert max(loopcheck.step_errors(u1, u2, bits, np.append(inputs, 0.5), sac_enabled=False, skip=32)) < 1e-9


def test_lengths_must_fit():
    with pytest.raises(WaveError):
        loopcheck.step_errors(np.zeros(10), np.zeros(10), np.ones(10, dtype=int), np.zeros(10))
    with pytest.raises(WaveError):
        loopcheck.replay(np.array([1, 0, 1]))
