"""Per-cycle samples of the whole-circuit benches: bits, means and start-up."""

import numpy as np

from .waves import WaveError

# A bit must sit within this share of a rail, otherwise the latch was still deciding.
RAIL_SHARE = 0.1

# comparator offset budget, volts at its differential input
OFFSET_BUDGET = 0.010


def cycle_times(first, count, period, offset):
    """Sample times offset into cycles first .. first + count - 1."""
    return (first + np.arange(count)) * period + offset


def decide(levels, vdd):
    """Logic levels to +1/-1. A level between the rails is an error, not a guess."""
    levels = np.asarray(levels, dtype=float)
    if vdd <= 0:
        raise WaveError(f"supply {vdd} V is not positive")
    high = levels > (1 - RAIL_SHARE) * vdd
    low = levels < RAIL_SHARE * vdd
    if not np.all(high | low):
        bad = int(np.flatnonzero(~(high | low))[0])
        raise WaveError(f"sample {bad} is {levels[bad]:.3f} V, between the rails of {vdd} V")
    return np.where(high, 1, -1)


def wrong_decisions(u2, decided, held, offset=OFFSET_BUDGET):
    """Cycles whose decision has the wrong sign, or whose latched bit changes before the next decision.

    u2[n] is the comparator's differential input in volts before decision n, decided[n] the bit
    just after it and held[n] the same bit just before the next one. A decision on an input within
    the offset budget of zero may go either way, but once made it must hold.
    """
    u2 = np.asarray(u2, dtype=float)
    decided, held = np.asarray(decided), np.asarray(held)
    if not (u2.size == decided.size == held.size) or u2.size == 0:
        raise WaveError("the decision check needs u2 and both bit reads, of equal, non-zero length")
    if not (np.all(np.abs(decided) == 1) and np.all(np.abs(held) == 1)):
        raise WaveError("bits must be +1 or -1")
    against = (np.abs(u2) > offset) & (decided != np.where(u2 > 0, 1, -1))
    return np.flatnonzero(against | (held != decided))


def mean_error(bits, ideal):
    """|mean of a +1/-1 bitstream - the ideal mean|."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise WaveError("no bits to average")
    if not np.all(np.abs(bits) == 1):
        raise WaveError("bits must be +1 or -1")
    return abs(float(bits.mean()) - ideal)


def transfer_error(segments):
    """Worst mean error over (input, bits) pairs, with the input that gave it."""
    if not segments:
        raise WaveError("no segments")
    errors = [(mean_error(bits, level), level) for level, bits in segments]
    return max(errors)


def longest_run(bits):
    """Length of the longest run of equal bits."""
    bits = np.asarray(bits)
    if bits.size == 0:
        return 0
    edges = np.flatnonzero(np.diff(bits)) + 1
    bounds = np.concatenate(([0], edges, [bits.size]))
    return int(np.diff(bounds).max())


def startup_cycles(common1, common2, bits, vcm, tolerance=0.010, run_limit=8):
    """First cycle from which both common modes stay within tolerance of vcm and the bits keep toggling.

    Keeping on toggling means no run of equal bits longer than run_limit from that cycle on.
    """
    common1, common2, bits = (np.asarray(values, dtype=float) for values in (common1, common2, bits))
    if not (common1.size == common2.size == bits.size) or bits.size == 0:
        raise WaveError("start-up needs three series of equal, non-zero length")
    inside = (np.abs(common1 - vcm) <= tolerance) & (np.abs(common2 - vcm) <= tolerance)
    for start in range(bits.size - run_limit):
        if inside[start:].all() and longest_run(bits[start:]) <= run_limit:
            return start
    raise WaveError("the common modes never settled with the bitstream toggling")
