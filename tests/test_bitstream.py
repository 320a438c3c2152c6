import numpy as np
import pytest

from nuthatch import bitstream
from nuthatch.waves import WaveError


def test_decide_maps_rails_to_signs():
    assert list(bitstream.decide([1.79, 0.01, 1.7, 0.1], 1.8)) == [1, -1, 1, -1]


def test_decide_refuses_a_level_between_rails():
    with pytest.raises(WaveError):
        bitstream.decide([1.8, 0.9, 0.0], 1.8)


def test_mean_error_known_answer_and_factor_two():
    three_quarters_high = np.array([1, 1, 1, -1] * 32)
    assert bitstream.mean_error(three_quarters_high, 0.5) == pytest.approx(0.0)
    assert bitstream.mean_error(three_quarters_high, 0.25) == pytest.approx(0.25)
    balanced = np.array([1, -1] * 64)
    assert bitstream.mean_error(balanced, 0.5) == pytest.approx(0.5)


def test_mean_error_catches_a_swapped_bit():
    bits = np.array([1, 1, 1, -1] * 32)
    assert bitstream.mean_error(-bits, 0.5) == pytest.approx(1.0)


def test_mean_error_refuses_empty_or_non_binary():
    with pytest.raises(WaveError):
        bitstream.mean_error(np.array([]), 0.5)
    with pytest.raises(WaveError):
        bitstream.mean_error(np.array([1, 0, 1]), 0.5)


def test_transfer_error_picks_worst_in_either_order():
    good = (0.5, np.array([1, 1, 1, -1] * 8))
    bad = (-0.25, np.array([1, -1] * 16))
    assert bitstream.transfer_error([good, bad]) == (pytest.approx(0.25), -0.25)
    assert bitstream.transfer_error([bad, good]) == (pytest.approx(0.25), -0.25)


def test_startup_counts_until_settled_and_toggling():
    count = 40
    late = np.full(count, 0.9)
    late[:9] = 0.95
    early = np.full(count, 0.9)
    early[:3] = 0.85
    toggling = np.array([1, -1] * 20)
    assert bitstream.startup_cycles(early, late, toggling, 0.9) == 9
    assert bitstream.startup_cycles(late, early, toggling, 0.9) == 9
    stuck_first = np.array([1] * 20 + [1, -1] * 10)
    assert bitstream.startup_cycles(early, early, stuck_first, 0.9) == 13


def test_startup_fails_when_never_settled():
    with pytest.raises(WaveError):
        bitstream.startup_cycles(np.full(20, 0.8), np.full(20, 0.9), np.array([1, -1] * 10), 0.9)


def test_wrong_decisions_by_sign():
    u2 = np.array([0.05, -0.05, 0.05, -0.05, 0.005, -0.005])
    right = np.array([1, -1, 1, -1, -1, 1])
    assert list(bitstream.wrong_decisions(u2, right, right)) == []
    # inputs inside the 10 mV budget may go either way
    assert list(bitstream.wrong_decisions(u2, -right, -right)) == [0, 1, 2, 3]


def test_wrong_decisions_as_decided_or_as_held():
    u2 = np.array([0.02, -0.02, 0.02, 0.005])
    decided = np.array([1, 1, -1, 1])
    held = np.array([1, 1, 1, 1])
    assert list(bitstream.wrong_decisions(u2, decided, held)) == [1, 2]
    # a held bit that differs from the decision counts, small input or not
    held = np.array([1, -1, -1, -1])
    assert list(bitstream.wrong_decisions(u2, decided, held)) == [1, 2, 3]
    assert list(bitstream.wrong_decisions(u2, held, decided)) == [1, 2, 3]


def test_wrong_decisions_budget_edge():
    u2 = np.array([0.0099, 0.0101, -0.0101])
    bits = np.array([-1, -1, 1])
    assert list(bitstream.wrong_decisions(u2, bits, bits)) == [1, 2]
    assert list(bitstream.wrong_decisions(u2, bits, bits, offset=0.02)) == []


def test_wrong_decisions_rejects_bad_input():
    with pytest.raises(WaveError):
        bitstream.wrong_decisions(np.zeros(3), np.ones(2, dtype=int), np.ones(3, dtype=int))
    with pytest.raises(WaveError):
        bitstream.wrong_decisions(np.zeros(2), np.array([1, 0]), np.array([1, 1]))
    with pytest.raises(WaveError):
        bitstream.wrong_decisions(np.zeros(0), np.zeros(0), np.zeros(0))
