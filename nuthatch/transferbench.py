"""Command bench transfer: the four DC levels of the transfer row as four ngspice runs side by side.

Run by signoff once a corner as python3 -m nuthatch.transferbench. Each level is its own deck,
written from benches/transfer_level.sp with the corner's header and the cells' netlist, so the
four levels take the wall time of one. The figures are those of the transfer row.
"""

import re
import sys
from pathlib import Path

from . import bitstream, post
from .bench import environment, inline, run_decks
from .bench import main as bench_main
from .waves import WaveError, read_table

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "transfer_level.sp"
LEVELS = (-0.85, -0.25, 0.25, 0.85)
VCM = 0.9
HALF_SCALE = 0.4
MINUTES = 60


def level_deck(level, header, netlist, root=ROOT, template=TEMPLATE):
    """Deck text for one DC level in full-scale units."""
    if not -1 < level < 1:
        raise WaveError(f"level {level} is outside full scale")
    body = inline(template, root)
    text = "\n".join([body[0], f".include {header}", f".include {netlist}", *body[1:], ""])
    text = text.replace("@INP@", f"{VCM + HALF_SCALE * level:.6f}").replace("@INN@", f"{VCM - HALF_SCALE * level:.6f}")
    if "@" in text.replace("$", ""):
        left = sorted(set(re.findall(r"@\w+@", text)))
        if left:
            raise WaveError(f"the level deck still holds {', '.join(left)}")
    return text


def run_levels(header, netlist, folder, levels=LEVELS):
    """Run every level's deck at once and return each level's folder."""
    decks = {f"level{index}": level_deck(level, header, netlist) for index, level in enumerate(levels)}
    run_decks(decks, folder, MINUTES)
    return [Path(folder) / name for name in decks]


def figures(folders, args, vdd, levels=LEVELS):
    """Print the transfer figures from each level's per-cycle table."""
    if len(folders) != len(levels):
        raise WaveError(f"{len(folders)} tables for {len(levels)} levels")
    pairs, worst_step, wrong = [], 0.0, []
    for index, (level, place) in enumerate(zip(levels, folders)):
        table = read_table(Path(place) / "samples.txt")
        bits, *_ = post.segment(table, args, 1 + args.settle, args.count, vdd)
        pairs.append((level, bits))
        print(f"mean_{index} = {bits.mean():.6f}")
        (_, error1), (_, error2) = post.step_figures(table, args, 1, args.settle + args.count, vdd)
        worst_step = max(worst_step, error1, error2)
        wrong.extend(post.decision_check(table, args, 1, args.settle + args.count, vdd))
    error, level = bitstream.transfer_error(pairs)
    print(f"max_error = {error:.6f}")
    print(f"worst_input = {level:g}")
    print(f"step_error_pct = {worst_step:.4f}")
    print(f"wrong_decisions = {len(wrong)}")


def main():
    def body():
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        folders = run_levels(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), folder)
        figures(folders, post.parse(["dcmean"]), vdd)
    return bench_main(body)


if __name__ == "__main__":
    sys.exit(main())
