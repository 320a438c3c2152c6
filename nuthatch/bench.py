"""What the command benches share: signoff's settings, decks run side by side, and the exit code."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .waves import WaveError

ROOT = Path(__file__).resolve().parent.parent


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise WaveError(f"{name} is not set; run this under signoff")
    return value


def inline(path, root=ROOT):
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


def start(text, place):
    """Write a deck into its own folder and start ngspice on it."""
    place = Path(place)
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(text)
    log = open(place / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT), log


def finish(process, log, place, minutes):
    """Wait for a deck started by start; returns its log, or a reason it failed."""
    try:
        code = process.wait(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        process.kill()
        code = "a time-out"
    log.close()
    text = (Path(place) / "run.log").read_text()
    failed = code != 0 or "\nError" in text or "error:" in text.lower()
    return text, (f"{Path(place).name} ({code})" if failed else None)


def run_decks(decks, folder, minutes=60, side_by_side=True):
    """Run {name: deck text}, each in folder/name, and return {name: log text}.

    side_by_side starts them all at once; otherwise each starts when the one before has ended,
    so that a bench holds the one core that signoff gave it.
    """
    logs, failed, running = {}, [], {}

    def wait(name):
        logs[name], reason = finish(*running.pop(name), Path(folder) / name, minutes)
        failed.extend([reason] if reason else [])

    for name, text in decks.items():
        running[name] = start(text, Path(folder) / name)
        if not side_by_side:
            wait(name)
    for name in list(running):
        wait(name)
    if failed:
        raise WaveError(f"ngspice failed on {', '.join(failed)}; see run.log in each")
    return logs


def main(body):
    """Run a bench's body; the project's errors end it with exit code 1 and no further figure."""
    try:
        body()
    except (WaveError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
