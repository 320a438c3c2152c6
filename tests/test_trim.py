import math

import numpy as np
import pytest

from nuthatch import trim
from nuthatch.trim import TrimError

# One step off the best level reads about -78 dBc, and the bottom of the V is -95 dBc.
SLOPE = 0.04
FLOOR = 10 ** (-95 / 20)
ENDS_AND_MIDDLE = [-15.5, -8.5, -0.5, 0.5, 7.5, 15.5]


def v_shape(best, noise=0.0, rng=None):
    """HD2 against the word for an imbalance the level best would cancel, with optional reading noise in dB."""
    imbalance = -0.25 * best

    def hd2(word):
        level = 20 * math.log10(abs(imbalance + 0.25 * trim.word_to_level(word)) / 100 * SLOPE + FLOOR)
        return level + (rng.normal(0.0, noise) if noise else 0.0)
    return hd2


class Counted:
    def __init__(self, measure):
        self.measure = measure
        self.words = []

    def __call__(self, word):
        self.words.append(word)
        return self.measure(word)


# Words and levels

def test_words_hold_the_documented_levels():
    known = {0: 0.5, 5: 5.5, 15: 15.5, 16: -0.5, 21: -5.5, 31: -15.5}
    for word, level in known.items():
        assert trim.word_to_level(word) == level
        assert trim.level_to_word(level) == word
    assert sorted(trim.word_to_level(word) for word in trim.WORDS) == [level - 15.5 for level in range(32)]
    for word in trim.WORDS:
        assert trim.level_to_word(trim.word_to_level(word)) == word


@pytest.mark.parametrize("word", [-1, 32, 3.0, "3", True, None])
def test_word_out_of_range_fails(word):
    with pytest.raises(TrimError):
        trim.word_to_level(word)


@pytest.mark.parametrize("level", [0, 1.0, -2.0, 0.25, 16.5, -16.5, math.nan, math.inf, "0.5", True])
def test_level_off_the_grid_fails(level):
    with pytest.raises(TrimError):
        trim.level_to_word(level)


def test_steps_between_words():
    assert trim.steps_between(0, 16) == 1.0
    assert trim.steps_between(16, 0) == 1.0
    assert trim.steps_between(3, 5) == 2.0
    assert trim.steps_between(5, 3) == 2.0
    assert trim.steps_between(21, 5) == 11.0
    assert trim.steps_between(15, 31) == 31.0
    assert trim.steps_between(7, 7) == 0.0
    with pytest.raises(TrimError):
        trim.steps_between(0, 32)


# Search and sweep

@pytest.mark.parametrize("best", ENDS_AND_MIDDLE)
@pytest.mark.parametrize("offset", [-0.3, 0.0, 0.3])
def test_search_lands_on_the_sweep_best(best, offset):
    measure = Counted(v_shape(best + offset))
    found, taken = trim.search(measure)
    swept, table = trim.sweep(v_shape(best + offset))
    assert swept == trim.level_to_word(best)
    assert trim.steps_between(found, swept) == 0
    assert len(taken) <= 10
    assert [word for word, _ in taken] == measure.words
    assert len(set(measure.words)) == len(measure.words)
    assert measure.words[:2] == [trim.level_to_word(0.5), trim.level_to_word(-0.5)]
    assert [word for word, _ in table] == list(trim.WORDS)


def test_search_finds_every_level():
    for best in np.arange(-15.5, 16.0):
        for offset in (-0.3, 0.0, 0.3):
            measure = Counted(v_shape(best + offset))
            found, taken = trim.search(measure)
            assert found == trim.level_to_word(best)
            assert len(taken) <= 10 and len(set(measure.words)) == len(measure.words)


def test_search_readings_are_the_measured_values():
    measure = v_shape(-8.5)
    _, taken = trim.search(measure)
    assert taken == [(word, measure(word)) for word, _ in taken]


def test_noisy_search_lands_within_one_step():
    rng = np.random.default_rng(1)
    for best in ENDS_AND_MIDDLE:
        for offset in (-0.3, 0.0, 0.3):
            found, _ = trim.search(v_shape(best + offset, noise=0.3, rng=rng))
            assert trim.steps_between(found, trim.level_to_word(best)) <= 1


def test_search_with_a_tenth_of_a_db_of_noise_lands_within_one_step_everywhere():
    rng = np.random.default_rng(2)
    for best in np.arange(-15.5, 16.0):
        for _ in range(10):
            found, _ = trim.search(v_shape(best + 0.3, noise=0.1, rng=rng))
            assert trim.steps_between(found, trim.level_to_word(best)) <= 1


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, "-80", None, True])
def test_reading_that_is_not_a_number_fails(bad):
    with pytest.raises(TrimError):
        trim.search(lambda word: bad)
    with pytest.raises(TrimError):
        trim.sweep(lambda word: bad)


def test_one_bad_reading_inside_the_search_fails():
    good = v_shape(5.5)
    with pytest.raises(TrimError, match="word 7"):
        trim.search(lambda word: math.nan if word == 7 else good(word))
    with pytest.raises(TrimError, match="word 30"):
        trim.sweep(lambda word: math.nan if word == 30 else good(word))


# Worst-case figures

def test_worst_takes_the_larger_result_in_either_order():
    assert trim.worst(1.0, 3.0) == 3.0
    assert trim.worst(3.0, 1.0) == 3.0
    assert trim.worst(-80.0, -74.0) == -74.0
    assert trim.worst(-74.0, -80.0) == -74.0
    assert trim.worst(0.0, 2.0, 1.0) == 2.0


def test_worst_of_a_figure_where_lower_is_worse():
    assert trim.worst(70.0, 65.0, lower_is_worse=True) == 65.0
    assert trim.worst(65.0, 70.0, lower_is_worse=True) == 65.0


@pytest.mark.parametrize("results", [(), (1.0, math.nan), (math.nan, 1.0), ("3", 1.0), (None,)])
def test_worst_of_nothing_or_a_bad_result_fails(results):
    with pytest.raises(TrimError):
        trim.worst(*results)
