"""The loop equations stepped in floating point, as a source of bitstreams with known behaviour."""

import numpy as np

A1, A2, B2 = 0.25, 0.25, 0.125


def run(inputs, sac=True, unit3=1.0, unit3_sign=1.0, offset2=0.0, clip1=None):
    """u1, u2 (one longer than the bits) and bits for a list of inputs in full-scale units.

    unit3 scales the second-stage debt path and unit3_sign flips it, to stand for broken hardware.
    offset2 is added to every second-integrator step, as an offset of its OTA would be. clip1
    holds u1 within ±clip1, as the first OTA's output swing does in an overload.
    """
    u1, u2, bits = [0.0], [0.0], []
    debt = 0
    for x in inputs:
        bit = 1 if u2[-1] >= 0 else -1
        feedback = bit if (not sac or debt == bit) else 0
        used_debt = debt if sac else 0
        u1.append(u1[-1] + A1 * (x - feedback))
        if clip1 is not None:
            u1[-1] = min(max(u1[-1], -clip1), clip1)
        u2.append(u2[-1] + A2 * u1[-2] - B2 * bit - unit3 * unit3_sign * A1 * A2 * used_debt + offset2)
        bits.append(bit)
        if sac:
            debt = bit if debt == 0 else (0 if debt == -bit else debt)
    return np.array(u1), np.array(u2), np.array(bits)
