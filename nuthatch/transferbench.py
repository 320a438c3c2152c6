"""Command bench transfer: the four DC levels of the transfer row as four ngspice runs side by side.

Run by signoff once a corner as python3 -m nuthatch.transferbench. Each level is its own deck,
written from benches/transfer_level.sp with the corner's header and the cells' netlist, so the
four levels take the wall time of one. The figures are those of the transfer row.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import bitstream, post
from .waves import WaveError, read_table

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "transfer_level.sp"
LEVELS = (-0.85, -0.25, 0.25, 0.85)
VCM = 0.9
HALF_SCALE = 0.4
MINUTES = 60


def inline(path, root):
    """A bench file with its $ROOT includes written out and its cell includes left to the netlist."""
    lines = []
    for line in Path(path).read_text().splitlines():
        found = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if found:
            lines.extend(inline(root / found.group(1), root))
        elif re.match(r"\s*\.include\s", line, re.IGNORECASE):
            continue
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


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
    folders, runs = [], []
    for index, level in enumerate(levels):
        place = Path(folder) / f"level{index}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "run.sp").write_text(level_deck(level, header, netlist))
        log = open(place / "run.log", "w")
        runs.append((subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT), log))
        folders.append(place)
    failed = []
    for (process, log), place in zip(runs, folders):
        try:
            code = process.wait(timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            process.kill()
            code = "a time-out"
        log.close()
        text = (place / "run.log").read_text()
        if code != 0 or "\nError" in text or "error:" in text.lower():
            failed.append(f"{place.name} ({code})")
    if failed:
        raise WaveError(f"ngspice failed on {', '.join(failed)}; see run.log in each")
    return folders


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


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise WaveError(f"{name} is not set; run this under signoff")
    return value


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        folders = run_levels(header, netlist, folder)
        figures(folders, post.parse(["dcmean"]), vdd)
    except (WaveError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
