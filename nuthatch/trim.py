"""Unit 3's trim code and the tester's search for the code of lowest HD2."""

import math
import numbers

WORDS = range(32)
SIGN = 16
MAGNITUDE = 15
# One step of the bank, as a fraction of unit 3's charge
STEP = 0.0025


class TrimError(ValueError):
    """A trim word or level out of range, or a reading that is not a number."""


def _word(word):
    if isinstance(word, bool) or not isinstance(word, numbers.Integral) or not 0 <= word <= 31:
        raise TrimError(f"trim word {word!r} is not an integer 0..31")
    return int(word)


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise TrimError(f"{what} is {value!r}, not a finite number")
    return float(value)


def word_to_level(word):
    """Level in steps held by a word: trim[4] set makes it -(m + 1/2), clear +(m + 1/2), m being trim[3:0]."""
    word = _word(word)
    magnitude = (word & MAGNITUDE) + 0.5
    return -magnitude if word & SIGN else magnitude


def level_to_word(level):
    """Word for a level of -15.5 .. +15.5 steps, which must be an odd multiple of 1/2."""
    level = _finite(level, "trim level")
    twice = 2 * level
    if twice != round(twice) or round(twice) % 2 == 0 or abs(level) > 15.5:
        raise TrimError(f"trim level {level:g} is not one of -15.5, -14.5 .. +15.5")
    magnitude = int(abs(level) - 0.5)
    return magnitude | (SIGN if level < 0 else 0)


def steps_between(word_a, word_b):
    """Distance in steps between the levels of two words."""
    return abs(word_to_level(word_a) - word_to_level(word_b))


def search(measure):
    """The tester's choice of word and the (word, hd2) readings it took, in order.

    measure(word) returns HD2 in dBc with that word on the pins. The half-step words set the sign,
    the lower HD2 winning and plus taking a tie. The magnitude is then bisected on that side by
    comparing HD2 at m and m + 1, which finds the bottom of a V in at most 10 readings in all.
    """
    readings = {}
    taken = []

    def hd2(word):
        if word not in readings:
            readings[word] = _finite(measure(word), f"HD2 for word {word}")
            taken.append((word, readings[word]))
        return readings[word]

    # sign
    plus, minus = level_to_word(0.5), level_to_word(-0.5)
    side = plus if hd2(plus) <= hd2(minus) else minus

    # magnitude
    low, high = 0, MAGNITUDE
    while low < high:
        middle = (low + high) // 2
        reading = hd2(side + middle)
        if hd2(side + middle + 1) < reading:
            low = middle + 1
        else:
            high = middle
    return side + low, taken


def sweep(measure):
    """Word of lowest HD2 over all 32 words, and the (word, hd2) table in word order."""
    table = [(word, _finite(measure(word), f"HD2 for word {word}")) for word in WORDS]
    best = min(table, key=lambda row: row[1])[0]
    return best, table


def worst(*results, lower_is_worse=False):
    """Worst of several results for a worst-case figure, the largest unless lower_is_worse (SNDR, say)."""
    if not results:
        raise TrimError("no results to take the worst of")
    values = [_finite(value, "a result") for value in results]
    return min(values) if lower_is_worse else max(values)
