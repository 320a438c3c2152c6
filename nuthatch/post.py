"""Figures of the whole-circuit benches, from the per-cycle table that each deck writes.

Run by signoff after each deck run: python3 -m nuthatch.post BENCH [options]. It reads
samples.txt in $SIGNOFF_DIR and prints 'name = number' lines. Any missing or garbled input
ends it with an error, so the run fails rather than passes.

Cycle n spans [n T, (n + 1) T). Phase 1 is the first half, and the comparator decides as it
ends, so the integrator outputs are read at 0.45 T (steady, just before the decision) and the
bit at 0.75 T (latched, well inside phase 2). Reset is released inside phase 1 of cycle 1, which is
therefore the first cycle that integrates, with a cleared debt register.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import bitstream, loopcheck, spectrum
from .waves import WaveError, at_times, read_table

FULL_SCALE = 0.8
STATE_OFFSET = 0.45
BIT_OFFSET = 0.75


def segment(table, args, first, count, vdd):
    """Bits, then full-scale u1, u2 and input and the two common modes for cycles first .. first + count (one longer)."""
    period = args.period
    bit_times = bitstream.cycle_times(first, count, period, BIT_OFFSET * period)
    state_times = bitstream.cycle_times(first, count + 1, period, STATE_OFFSET * period)
    bits = bitstream.decide(at_times(table, "bit", bit_times), vdd)
    u1p, u1n, u2p, u2n, inp, inn = (at_times(table, name, state_times) for name in ("u1p", "u1n", "u2p", "u2n", "inp", "inn"))
    differential = lambda positive, negative: (positive - negative) / FULL_SCALE
    return bits, differential(u1p, u1n), differential(u2p, u2n), differential(inp, inn), (u1p + u1n) / 2, (u2p + u2n) / 2


def step_figures(table, args, first, count, vdd):
    """Loop-equation step offsets and errors from cycle 1 of a segment, leaving out its settling cycles."""
    bits, u1, u2, inputs, *_ = segment(table, args, first, count, vdd)
    return loopcheck.step_errors(u1, u2, bits, inputs, skip=args.settle)


def print_steps(parts):
    """Offset and loop error of each integrator, and the worse loop error."""
    (offset1, error1), (offset2, error2) = parts
    print(f"step1_offset_pct = {offset1:.4f}")
    print(f"step2_offset_pct = {offset2:.4f}")
    print(f"step1_error_pct = {error1:.4f}")
    print(f"step2_error_pct = {error2:.4f}")
    print(f"step_error_pct = {max(error1, error2):.4f}")


def decision_check(table, args, first, count, vdd):
    """Cycles first .. first + count - 1 whose bit, decided or held, disagrees with u2 beyond the offset budget."""
    period = args.period
    state_times = bitstream.cycle_times(first, count + 1, period, STATE_OFFSET * period)
    decided = bitstream.decide(at_times(table, "bit", bitstream.cycle_times(first, count, period, BIT_OFFSET * period)), vdd)
    held = bitstream.decide(at_times(table, "bit", state_times[1:]), vdd)
    u2 = at_times(table, "u2p", state_times[:-1]) - at_times(table, "u2n", state_times[:-1])
    return first + bitstream.wrong_decisions(u2, decided, held)


def print_decisions(wrong):
    print(f"wrong_decisions = {len(wrong)}")
    if len(wrong):
        print("wrong decisions in cycles " + " ".join(str(int(cycle)) for cycle in wrong[:20]), file=sys.stderr)


def dcmean(table, args, vdd):
    bits, *_ = segment(table, args, 1 + args.settle, args.count, vdd)
    print(f"mean = {bits.mean():.6f}")
    print(f"mean_error = {bitstream.mean_error(bits, args.input):.6f}")
    print_steps(step_figures(table, args, 1, args.settle + args.count, vdd))
    print_decisions(decision_check(table, args, 1, args.settle + args.count, vdd))


def startup(table, args, vdd):
    first = args.first
    count = int((table["time"][-1] / args.period) - first - 1)
    if count <= 8:
        raise WaveError(f"only {count} cycles after the ramp")
    bits, u1, u2, inputs, common1, common2 = segment(table, args, first, count, vdd)
    cycles = bitstream.startup_cycles(common1[:-1], common2[:-1], bits, args.vcm)
    print(f"cycles = {cycles}")
    print_steps(loopcheck.step_errors(u1, u2, bits, inputs, skip=args.startup_skip))
    print_decisions(decision_check(table, args, first, count, vdd))


def power(table, args, vdd):
    count = int(table["time"][-1] / args.period) - 2
    if count <= args.settle + 8:
        raise WaveError(f"only {count} cycles in the power run")
    print_steps(step_figures(table, args, 1, count, vdd))
    print_decisions(decision_check(table, args, 1, count, vdd))


def tone(table, args, vdd):
    bits, u1, *_ = segment(table, args, 1 + args.settle, args.count, vdd)
    found = spectrum.analyse(bits, 1 / args.period, args.tone_bin)
    print(f"sndr_db = {found['sndr_db']:.2f}")
    print(f"signal_dbfs = {found['signal_dbfs']:.2f}")
    print(f"band_low_bin = {found['band_bins'][0]}")
    print(f"band_high_bin = {found['band_bins'][1]}")
    print(f"band_low_hz = {found['band_hz'][0]:.1f}")
    print(f"band_high_hz = {found['band_hz'][1]:.1f}")
    for order, level in sorted(found["harmonics_dbc"].items()):
        print(f"hd{order}_dbc = {level:.2f}")
    print(f"u1_peak_fs = {np.abs(u1).max():.4f}")
    print_decisions(decision_check(table, args, 1, args.settle + args.count, vdd))


def overload(table, args, vdd):
    total = args.overload + args.count
    bits, u1, u2, inputs, *_ = segment(table, args, 1, total, vdd)
    first, second = loopcheck.step_deviations(u1, u2, bits, inputs)
    after = slice(args.overload, None)
    cycles = loopcheck.recovery_cycles(first[after], second[after], args.limit)
    if cycles >= args.count:
        print(f"the loop steps were still off the loop equations at the end of the run, {args.count} cycles after the overload", file=sys.stderr)
    print(f"u1_peak_fs = {np.abs(u1).max():.4f}")
    print(f"u2_peak_fs = {np.abs(u2).max():.4f}")
    print(f"recovery_cycles = {cycles}")
    print_decisions(decision_check(table, args, 1 + args.overload, args.count, vdd))


def demo(table, args, vdd):
    bits, u1, u2, inputs, *_ = segment(table, args, 1, args.count, vdd)
    print(f"cycles = {bits.size}")
    print(f"mean = {bits.mean():.4f}")
    print(f"input_mean = {inputs[:-1].mean():.4f}")
    print(f"u1_peak_fs = {np.abs(u1).max():.4f}")
    print(f"u2_peak_fs = {np.abs(u2).max():.4f}")
    print_steps(loopcheck.step_errors(u1, u2, bits, inputs, skip=args.settle))
    print_decisions(decision_check(table, args, 1, args.count, vdd))


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m nuthatch.post")
    parser.add_argument("bench", choices=["dcmean", "startup", "power", "tone", "overload", "demo"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--table", default="samples.txt")
    parser.add_argument("--period", type=float, default=2e-6)
    parser.add_argument("--settle", type=int, default=32)
    parser.add_argument("--count", type=int, default=128)
    parser.add_argument("--input", type=float, default=0.5)
    parser.add_argument("--first", type=int, default=0, help="start-up: first cycle after the supply ramp")
    parser.add_argument("--startup-skip", type=int, default=24, help="start-up: steps left out of the step check")
    parser.add_argument("--tone-bin", type=int, default=8)
    parser.add_argument("--overload", type=int, default=16, help="overload: cycles driven past full scale from cycle 1")
    parser.add_argument("--limit", type=float, default=0.5, help="overload: step error limit, in %% of full scale")
    parser.add_argument("--vcm", type=float, default=0.9)
    parser.add_argument("--vdd", type=float, default=None)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    try:
        if vdd is None:
            raise WaveError("no supply given: set SIGNOFF_VDD or --vdd")
        table = read_table(Path(args.dir) / args.table)
        {"dcmean": dcmean, "startup": startup, "power": power, "tone": tone, "overload": overload, "demo": demo}[args.bench](table, args, float(vdd))
    except (WaveError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
