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


def loop_errors(u1, u2, bits, inputs, **options):
    """The loop errors of both integrators, without their offsets."""
    (_, error1), (_, error2) = loopcheck.step_errors(u1, u2, bits, inputs, **options)
    return error1, error2


@pytest.mark.parametrize("level", [-0.85, -0.25, 0.25, 0.5, 0.85])
def test_ideal_loop_has_no_step_error(level):
    inputs = np.full(200, level)
    u1, u2, bits = idealloop.run(inputs)
    (offset1, error1), (offset2, error2) = loopcheck.step_errors(u1, u2, bits, np.append(inputs, level), skip=32)
    assert max(abs(offset1), abs(offset2), error1, error2) < 1e-9


def test_dead_unit_three_is_seen():
    inputs = np.full(200, 0.5)
    u1, u2, bits = idealloop.run(inputs, unit3=0.0)
    error1, error2 = loop_errors(u1, u2, bits, np.append(inputs, 0.5), skip=32)
    assert error1 < 1e-9
    assert error2 > 2.0


def test_swapped_unit_three_sign_is_seen():
    inputs = np.full(200, 0.5)
    u1, u2, bits = idealloop.run(inputs, unit3_sign=-1.0)
    assert loop_errors(u1, u2, bits, np.append(inputs, 0.5), skip=32)[1] > 5.0


def test_half_sized_unit_three_is_seen():
    inputs = np.full(200, 0.25)
    u1, u2, bits = idealloop.run(inputs, unit3=0.5)
    assert loop_errors(u1, u2, bits, np.append(inputs, 0.25), skip=32)[1] > 1.0


def test_first_stage_without_sac_is_seen():
    inputs = np.full(200, 0.5)
    u1, u2, bits = idealloop.run(inputs, sac=False)
    error1, _ = loop_errors(u1, u2, bits, np.append(inputs, 0.5), skip=32)
    assert error1 > 5.0
    assert max(loop_errors(u1, u2, bits, np.append(inputs, 0.5), sac_enabled=False, skip=32)) < 1e-9


@pytest.mark.parametrize("offset", [0.00517, -0.002])
def test_second_integrator_offset_is_split_from_loop_error(offset):
    # a constant added to every u2 step, as an OTA2 offset integrated on the summing node does
    inputs = np.full(200, 0.5)
    u1, u2, bits = idealloop.run(inputs, offset2=offset)
    (offset1, error1), (found, error2) = loopcheck.step_errors(u1, u2, bits, np.append(inputs, 0.5), skip=32)
    assert found == pytest.approx(100 * offset, rel=1e-6)
    assert error2 < 1e-9
    assert abs(offset1) < 1e-9 and error1 < 1e-9


def test_one_large_step_error_stays_loop_error():
    # one cycle whose u2 step is 11 % of full scale off, as a bit that changes after the DACs used it
    inputs = np.full(161, 0.5)
    u1, u2, bits = idealloop.run(inputs)
    u2 = u2.copy()
    u2[135:] += 0.11
    offset, error = loopcheck.split(loopcheck.step_deviations(u1, u2, bits, np.append(inputs, 0.5))[1], skip=32)
    assert offset == pytest.approx(100 * 0.11 / 129, rel=1e-6)
    assert error == pytest.approx(100 * 0.11 * np.sqrt(128) / 129, rel=1e-6)
    assert error > 0.5


def test_split_needs_steps():
    with pytest.raises(WaveError):
        loopcheck.split(np.zeros(33), skip=32)


def test_lengths_must_fit():
    with pytest.raises(WaveError):
        loopcheck.step_errors(np.zeros(10), np.zeros(10), np.ones(10, dtype=int), np.zeros(10))
    with pytest.raises(WaveError):
        loopcheck.replay(np.array([1, 0, 1]))
