"""In-band input-referred noise of the modulator, estimated from .noise and kT/C.

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
bench sums four terms, each referred to the differential input of the modulator:

    first stage kT/C      4 kT / Cs1, white, in-band share of the Nyquist band
    second stage kT/C     4 kT (1/Cs2 + Cdac/Cs2^2), shaped by (1 - z^-1)/a1
    OTA1 in band          .noise density at its own input, gain 1, integrated over the band
    OTA1 sampled white    its own devices' closed-loop noise across Cs1, which Cs1's charge
                          carries at the end of phase 2, over all frequencies, folded into the band

Each kT/C term counts two sides and two phases. The noise of OTA2 and the comparator is shaped
by the first integrator and is left out.
"""

import math
import re

import numpy as np

from .waves import WaveError

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 500e3
BAND = (300.0, 3400.0)
A1 = 0.25


def kelvin(celsius):
    return celsius + 273.15


def band_share(low=BAND[0], high=BAND[1], rate=SAMPLE_RATE):
    """Share of a white noise's power that falls between low and high after sampling at rate."""
    if not 0 <= low < high <= rate / 2:
        raise WaveError(f"band {low}..{high} Hz does not fit below {rate / 2} Hz")
    return (high - low) / (rate / 2)


def shaped_share(low=BAND[0], high=BAND[1], rate=SAMPLE_RATE):
    """Like band_share, for white noise shaped by |1 - z^-1|^2 = 4 sin^2(pi f / rate)."""
    band_share(low, high, rate)
    phase = lambda f: math.sin(2 * math.pi * f / rate)
    return (2 * (high - low) - rate / math.pi * (phase(high) - phase(low))) / (rate / 2)


def ktc_first(celsius, cs1):
    """First-stage sampling noise at the input, in V^2."""
    if cs1 <= 0:
        raise WaveError("Cs1 must be positive")
    return 4 * BOLTZMANN * kelvin(celsius) / cs1 * band_share()


def ktc_second(celsius, cs2, cdac, a1=A1):
    """Second-stage sampling and DAC noise at the input, in V^2.

    The charge noise of the DAC capacitors (Cdac a side) is referred to u1 through Cs2, and a
    second-stage error reaches the input through (1 - z^-1)/a1.
    """
    if cs2 <= 0 or cdac < 0:
        raise WaveError("Cs2 must be positive and Cdac not negative")
    at_u1 = 4 * BOLTZMANN * kelvin(celsius) * (1 / cs2 + cdac / cs2 ** 2)
    return at_u1 * shaped_share() / a1 ** 2


def _checked_spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise WaveError("a noise spectrum needs at least two points of frequency and density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise WaveError("noise spectrum holds a value that is not a number")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise WaveError("noise spectrum must rise in frequency and hold no negative density")
    return frequency, density


def trapezoid(values, grid):
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def integrate_power(frequency, density, low, high):
    """Integral of density^2 (V/rtHz) from low to high, in V^2, on a log-spaced grid."""
    frequency, density = _checked_spectrum(frequency, density)
    if low < frequency[0] or high > frequency[-1]:
        raise WaveError(f"noise spectrum {frequency[0]:g}..{frequency[-1]:g} Hz does not cover {low:g}..{high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(grid, frequency, density ** 2)
    return trapezoid(power, grid)


def ota_inband(frequency, input_density):
    """OTA1's noise in band, referred at its own input with a gain of 1, in V^2."""
    return integrate_power(frequency, input_density, *BAND)


def ota_sampled_white(frequency, output_density):
    """OTA1's closed-loop noise over the whole spectrum, folded into the band, in V^2."""
    frequency, output_density = _checked_spectrum(frequency, output_density)
    if output_density[-1] > 0.01 * output_density.max():
        raise WaveError("closed-loop noise has not rolled off at the top of the spectrum")
    total = integrate_power(frequency, output_density, frequency[0], frequency[-1])
    return total * band_share()


def total_uvrms(*powers):
    if any(power < 0 or not math.isfinite(power) for power in powers):
        raise WaveError("a noise term is negative or not a number")
    return 1e6 * math.sqrt(sum(powers))


def uvrms(power):
    return total_uvrms(power)


INSTANCE = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_[12]\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*([0-9.eE+-]+)")


def subckt_body(netlist, name):
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            inside = True
        elif inside and words[:1] and words[0].lower() == ".ends":
            return lines
        elif inside:
            lines.append(line)
    raise WaveError(f"netlist has no subcircuit {name}")


def mim_sizes(netlist, subckt, prefix):
    """(w, l) in um of each MIM capacitor in subckt whose instance name starts with prefix."""
    sizes = []
    for line in subckt_body(netlist, subckt):
        match = INSTANCE.match(line)
        if not match or not match.group(1).lower().startswith(prefix.lower()):
            continue
        values = dict((key.lower(), float(value)) for key, value in PARAMETER.findall(match.group(4)))
        if "w" not in values or "l" not in values:
            raise WaveError(f"capacitor {match.group(1)} in {subckt} has no w and l")
        sizes.append((values["w"], values["l"]))
    if not sizes:
        raise WaveError(f"no MIM capacitor named {prefix}* in {subckt}")
    return sizes


PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE | re.MULTILINE)


def printed_values(text, names):
    """Values that ngspice printed as 'name = number'; every name must be there, finite."""
    found = dict((key.lower(), value) for key, value in PRINTED.findall(text))
    values = {}
    for name in names:
        if name.lower() not in found:
            raise WaveError(f"ngspice printed no value for {name}")
        value = float(found[name.lower()])
        if not math.isfinite(value):
            raise WaveError(f"ngspice printed {found[name.lower()]} for {name}")
        values[name] = value
    return values
