"""Replay of the SAC rule on a transistor bitstream, and the integrators' step error against the loop equations."""

import numpy as np

from .waves import WaveError

A1 = 0.25
A2 = 0.25
B2 = 2 * A1 * A2


def next_debt(debt, bit):
    """The SAC rule: a deferred bit becomes debt, an opposite bit cancels it, an equal bit keeps it."""
    if debt == 0:
        return bit
    if debt == -bit:
        return 0
    return debt


def replay(bits, sac_enabled=True):
    """Debt during each cycle and the first-stage feedback, starting from a cleared register."""
    debts, feedback = [], []
    debt = 0
    for bit in bits:
        if bit not in (1, -1):
            raise WaveError(f"bit {bit} is not +1 or -1")
        if not sac_enabled:
            debts.append(0)
            feedback.append(bit)
            continue
        debts.append(debt)
        feedback.append(bit if debt == bit else 0)
        debt = next_debt(debt, bit)
    return np.array(debts), np.array(feedback)


def step_deviations(u1, u2, bits, inputs, sac_enabled=True):
    """Each integrator's per-cycle step less the loop equations' step, in full-scale units.

    u1[n] and u2[n] are the differential outputs in full-scale units sampled before the decision of
    cycle n, bits[n] that decision, inputs[n] the input sampled in cycle n. The replay starts with a
    cleared debt at index 0.
    """
    u1, u2, inputs = (np.asarray(values, dtype=float) for values in (u1, u2, inputs))
    bits = np.asarray(bits)
    count = bits.size
    if not (u1.size == u2.size == inputs.size == count + 1) or count == 0:
        raise WaveError("step check needs u1, u2 and inputs one sample longer than the bits")
    debts, feedback = replay(bits, sac_enabled)
    expected1 = A1 * (inputs[:-1] - feedback)
    expected2 = A2 * u1[:-1] - B2 * bits - A1 * A2 * debts
    return np.diff(u1) - expected1, np.diff(u2) - expected2


def split(deviations, skip=0):
    """(offset, loop error) in % of full scale: the mean deviation, and the RMS about that mean.

    A constant deviation is an offset at the integrator's input (for the second integrator, one of
    OTA2 integrated on its summing node), which the loop takes up. What varies from cycle to cycle
    is loop error.
    """
    deviations = np.asarray(deviations, dtype=float)[skip:]
    if deviations.size < 2:
        raise WaveError("the split needs at least two steps after the skipped ones")
    offset = float(deviations.mean())
    return 100 * offset, 100 * float(np.sqrt(np.mean((deviations - offset) ** 2)))


def step_errors(u1, u2, bits, inputs, sac_enabled=True, skip=0):
    """(offset, loop error) of each integrator's step against the loop equations, in % of full scale."""
    if np.asarray(bits).size <= skip:
        raise WaveError("step check needs more bits than skip")
    first, second = step_deviations(u1, u2, bits, inputs, sac_enabled)
    return split(first, skip), split(second, skip)


def recovery_cycles(deviations1, deviations2, limit_pct=0.5, tail=16):
    """Steps until both integrators' deviations stay within limit_pct of full scale to the end.

    Each deviation series starts at the first step after an overload. Its offset, the median of
    its last tail steps, is taken out first, as the loop takes up a constant offset. A series that
    ends outside the limit gives its own length.
    """
    series = [np.asarray(values, dtype=float) for values in (deviations1, deviations2)]
    if series[0].size != series[1].size or series[0].size <= tail or tail < 1:
        raise WaveError("the recovery check needs two equal series longer than the tail")
    if not all(np.all(np.isfinite(values)) for values in series):
        raise WaveError("a step deviation is not finite")
    inside = np.ones(series[0].size, dtype=bool)
    for values in series:
        inside &= 100 * np.abs(values - np.median(values[-tail:])) <= limit_pct
    outside = np.flatnonzero(~inside)
    return int(outside[-1]) + 1 if outside.size else 0
