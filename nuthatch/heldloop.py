"""Loop gain of a clocked circuit held in one phase, from its responses to Tian's two injections.

A held phase is linear and time-invariant around the state that the clock left, so a step of
the series source and a charge pulse of the shunt source give the loop gain at every
frequency that their responses resolve. The deck prints the responses as a table between the
lines 'held table' and 'held table end', and each held configuration as a line

    held window NAME T_STEP T_PULSE T_END

Voltage responses are read from T_STEP to T_PULSE and current responses from T_PULSE to T_END.
Each must have died away inside its window. As in the ac benches, with the voltage injection
tv = -V_fb / V_fw and with the current injection ti = I_fb / I_fw, and the loop gain is
(tv ti - 1) / (tv + ti + 2).

Run by signoff after the ota1 deck as python3 -m nuthatch.heldloop ota1; it reads run.log in
$SIGNOFF_DIR and prints the figures.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from .bench import environment
from .bench import main as bench_main
from .waves import WaveError

# 100 kHz to 100 MHz, 40 points a decade
FREQUENCIES = np.logspace(5, 8, 121)
# a little of each window before its injection, for the level it starts from
LEAD = 50e-9
SENSE_GAIN = 1e4
VCM = 0.9

WINDOW = re.compile(r"^held window (\S+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)
NUMBER = re.compile(r"^[-+0-9.eE]+$")


def windows(log):
    """{name: (step, pulse, end)} in seconds, in the order printed."""
    found = {}
    for name, *times in WINDOW.findall(log):
        try:
            step, pulse, end = (float(value) for value in times)
        except ValueError:
            raise WaveError(f"held window {name} has a time that is not a number") from None
        if not step < pulse < end:
            raise WaveError(f"held window {name} is out of order: {step:g}, {pulse:g}, {end:g}")
        found[name] = (step, pulse, end)
    if not found:
        raise WaveError("the log names no held window")
    return found


def table(log, names):
    """Columns of the printed table between 'held table' and 'held table end'."""
    lines = log.splitlines()
    try:
        start = lines.index("held table")
        stop = lines.index("held table end", start)
    except ValueError:
        raise WaveError("the log holds no complete held table") from None
    header, rows = None, []
    for line in lines[start + 1:stop]:
        words = line.split()
        if words[:1] == ["Index"]:
            header = [word.lower() for word in words]
        elif header and words and words[0].isdigit():
            # ngspice prints the run's time scale beside the table, and it runs on alone
            if len(words) == 2 and rows:
                continue
            if len(words) != len(header) or not all(NUMBER.match(word) for word in words):
                raise WaveError(f"held table row {words[0]} is garbled")
            rows.append([float(word) for word in words])
    missing = [name for name in names if not header or name not in header]
    if missing:
        raise WaveError(f"the held table has no column {', '.join(missing)}")
    if len(rows) < 10:
        raise WaveError("the held table has fewer than 10 rows")
    data = np.array(rows)
    columns = {name: data[:, header.index(name)] for name in names}
    if not all(np.all(np.isfinite(values)) for values in columns.values()):
        raise WaveError("the held table holds a value that is not a number")
    if np.any(np.diff(columns[names[0]]) <= 0):
        raise WaveError("the held table's time does not rise")
    return columns


def _exponentials(time, frequencies):
    return np.exp(-2j * np.pi * np.outer(frequencies, time))


def transform(time, values, frequencies=FREQUENCIES):
    """Fourier transform of the piecewise-linear signal through (time, values), exactly."""
    omega = (2j * np.pi * np.asarray(frequencies))[:, None]
    edges = _exponentials(time, frequencies)
    slope = np.diff(values) / np.diff(time)
    pieces = (values[:-1] * edges[:, :-1] - values[1:] * edges[:, 1:]) / omega
    pieces += slope * (edges[:, :-1] - edges[:, 1:]) / omega ** 2
    return pieces.sum(axis=1)


def transform_of_slope(time, values, frequencies=FREQUENCIES):
    """Fourier transform of the derivative of the piecewise-linear signal, exactly."""
    omega = 2j * np.pi * np.asarray(frequencies)
    edges = _exponentials(time, frequencies)
    slope = np.diff(values) / np.diff(time)
    return (slope * (edges[:, :-1] - edges[:, 1:])).sum(axis=1) / omega


def _span(time, first, last):
    inside = (time >= first) & (time <= last)
    if inside.sum() < 10:
        raise WaveError(f"fewer than 10 samples between {first:g} and {last:g} s")
    return inside


def loop_gain(time, feedback, forward, current_feedback, current_forward, window, frequencies=FREQUENCIES):
    """Loop gain at each frequency from one held window (step, pulse, end)."""
    step, pulse, end = window
    span = _span(time, step - LEAD, pulse)
    t = time[span]
    voltage_forward = transform_of_slope(t, forward[span], frequencies)
    if np.any(np.abs(voltage_forward) == 0):
        raise WaveError("the series step did not reach the forward side")
    tv = -transform_of_slope(t, feedback[span], frequencies) / voltage_forward
    span = _span(time, pulse - LEAD, end)
    t = time[span]
    into_feedback = current_feedback[span] - current_feedback[span][0]
    into_forward = current_forward[span] - current_forward[span][0]
    current_forward_transform = transform(t, into_forward, frequencies)
    if np.any(np.abs(current_forward_transform) == 0):
        raise WaveError("the shunt pulse did not reach the forward side")
    ti = transform(t, into_feedback, frequencies) / current_forward_transform
    return (tv * ti - 1) / (tv + ti + 2)


def margin(loop, frequencies=FREQUENCIES):
    """Crossover frequency and phase margin in degrees, at the first fall of |T| through 1."""
    magnitude = np.abs(loop)
    if not np.all(np.isfinite(magnitude)):
        raise WaveError("the loop gain holds a value that is not a number")
    if magnitude[0] <= 1:
        raise WaveError(f"the loop gain is {magnitude[0]:.3g} at {frequencies[0]:g} Hz, below 1")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(falls):
        raise WaveError(f"the loop gain does not fall through 1 below {frequencies[-1]:g} Hz")
    index = falls[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    share = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
    crossover = frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** share
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return crossover, 180 + crossing_phase


SWEEP = re.compile(r"^sweep (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)


def sweep(log, swings=None):
    """Gain sweep lines as [(swing, level, gain_db, tail_margin, tail_current)].

    Each line holds the swing asked for, the single-ended output level reached, the change of
    the output difference and of the sensed input difference between s - 20 mV and s + 20 mV,
    and the tail's margin and current.
    """
    points = []
    for fields in SWEEP.findall(log):
        try:
            swing, level, output_step, sensed_step, tail_margin, tail_current = (float(value) for value in fields)
        except ValueError:
            raise WaveError(f"sweep line for {fields[0]} is garbled") from None
        input_step = sensed_step / SENSE_GAIN
        if not all(math.isfinite(value) for value in (output_step, input_step, tail_margin, tail_current)):
            raise WaveError(f"sweep line for {fields[0]} holds a value that is not a number")
        if output_step <= 0 or input_step >= 0:
            raise WaveError(f"at swing {swing:g} V the output moved {output_step:g} V for an input step of "
                            f"{input_step:g} V, not against it")
        points.append((swing, level, 20 * math.log10(-output_step / input_step), tail_margin, tail_current))
    if not points:
        raise WaveError("the log holds no sweep line")
    if swings is not None and [point[0] for point in points] != [float(swing) for swing in swings]:
        raise WaveError(f"the sweep visited {[point[0] for point in points]}, not the swing list")
    return points


CLOCKED = re.compile(r"^clocked (\S+) (\S+) (\S+)\s*$", re.MULTILINE)
# the held state must be the clocked circuit's: its output common mode within 30 mV of vcm
# and moving less than 5 mV over the last two cycles
CM_OFFSET_LIMIT = 0.030
CM_DRIFT_LIMIT = 0.005


def clocked_state(log, name):
    """Output common mode at the end of phase 2 of the last two even cycles; fails if unsettled."""
    found = {block: (first, last) for block, first, last in CLOCKED.findall(log)}
    if name not in found:
        raise WaveError(f"the log gives no clocked state of {name}")
    try:
        first, last = (float(value) for value in found[name])
    except ValueError:
        raise WaveError(f"the clocked state of {name} is garbled") from None
    if not (abs(last - VCM) <= CM_OFFSET_LIMIT and abs(last - first) <= CM_DRIFT_LIMIT):
        raise WaveError(f"{name}'s output common mode is {1e3 * (last - VCM):.1f} mV from vcm and moved "
                        f"{1e3 * (last - first):.1f} mV over two cycles: the clocked run has not settled")
    return last, last - first


DIFFERENTIAL = ("held_time", "held_fb", "held_fw", "held_ifb", "held_ifw")


def held_margins(log, names=DIFFERENTIAL):
    """{window: (crossover Hz, phase margin deg)} from a deck's held windows."""
    columns = table(log, list(names))
    time, feedback, forward, current_feedback, current_forward = (columns[name] for name in names)
    return {window: margin(loop_gain(time, feedback, forward, current_feedback, current_forward, times))
            for window, times in windows(log).items()}


def ota1_figures(log, swings=None):
    """Every figure of the ota1 deck."""
    output_cm, drift = clocked_state(log, "ota1")
    margins = held_margins(log)
    needed = ("phase1", "phase2", "reset1", "reset2")
    if any(name not in margins for name in needed):
        raise WaveError(f"the ota1 deck held {sorted(margins)}, not {list(needed)}")
    points = sweep(log, swings)
    middle = min(points, key=lambda point: abs(point[0]))
    reset = min(margins["reset1"][1], margins["reset2"][1])
    return {
        "outcm_mv": 1e3 * (output_cm - VCM),
        "cm_drift_mv": 1e3 * drift,
        "pm1_deg": margins["phase1"][1],
        "pm2_deg": margins["phase2"][1],
        "pmr_deg": reset,
        "pm_deg": min(margins["phase1"][1], margins["phase2"][1], reset),
        "crossover1_mhz": margins["phase1"][0] * 1e-6,
        "crossover2_mhz": margins["phase2"][0] * 1e-6,
        "tail_ua": middle[4] * 1e6,
        "gain_db": middle[2],
        "gain_min_db": min(point[2] for point in points),
        "tail_margin_mv": 1e3 * min(point[3] for point in points),
        "points": points,
    }


def print_ota1(figures):
    for swing, level, gain, tail_margin, _ in figures["points"]:
        print(f"swing {swing:g} V: output {level:.4f} V, gain {gain:.3f} dB, tail margin {tail_margin:.4f} V")
    for name in ("outcm_mv", "cm_drift_mv", "pm1_deg", "pm2_deg", "pmr_deg", "pm_deg", "crossover1_mhz",
                 "crossover2_mhz", "tail_ua", "gain_db", "gain_min_db", "tail_margin_mv"):
        print(f"{name} = {figures[name]:.4f}")


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv

    def body():
        if arguments != ["ota1"]:
            raise WaveError("usage: python3 -m nuthatch.heldloop ota1")
        log = (Path(environment("SIGNOFF_DIR")) / "run.log").read_text()
        print_ota1(ota1_figures(log))
    return bench_main(body)


if __name__ == "__main__":
    sys.exit(main())
