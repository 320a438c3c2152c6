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


def step_errors(u1, u2, bits, inputs, sac_enabled=True, skip=0):
    """RMS error of each integrator's per-cycle step against the loop equations, in % of full scale.

    u1[n] and u2[n] are the differential outputs in full-scale units sampled before the decision of
    cycle n, bits[n] that decision, inputs[n] the input sampled in cycle n. The replay starts with a
    cleared debt at index 0, and the first skip steps are left out of the RMS.
    """
    u1, u2, inputs = (np.asarray(values, dtype=float) for values in (u1, u2, inputs))
    bits = np.asarray(bits)
    count = bits.size
    if not (u1.size == u2.size == inputs.size == count + 1) or count <= skip:
        raise WaveError("step check needs u1, u2 and inputs one sample longer than the bits, and more bits than skip")
    debts, feedback = replay(bits, sac_enabled)
    expected1 = A1 * (inputs[:-1] - feedback)
    expected2 = A2 * u1[:-1] - B2 * bits - A1 * A2 * debts
    error1 = np.diff(u1) - expected1
    error2 = np.diff(u2) - expected2
    rms = lambda values: 100 * float(np.sqrt(np.mean(values[skip:] ** 2)))
    return rms(error1), rms(error2)
