"""Command bench powerblocks: the power bench's run with a supply probe in front of each block.

Run by signoff at one corner as python3 -m nuthatch.powerblocks, outside CI (make power-blocks).
The top level is read from circuits/modulator.spice, and every block instance's vdd pin is moved
onto a net of its own fed through a 0 V source, so the deck is the power bench's otherwise.
"""

import subprocess
import sys
from pathlib import Path

from . import noise
from .bench import environment, inline
from .bench import main as bench_main
from .waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "modulator.spice"
BENCH = ROOT / "benches" / "power.sp"
MINUTES = 60


def probed_top(text):
    """The nuthatch_sdm subcircuit with each block's vdd behind a 0 V source, and the block names."""
    lines, blocks, inside = [], [], False
    logical = []
    for line in text.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line)
    for line in logical:
        words = line.split()
        if words[:2] == [".subckt", "nuthatch_sdm"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower().startswith("x"):
            name = words[0].lower()
            if words.count("vdd") != 1:
                raise WaveError(f"{name} has {words.count('vdd')} vdd pins")
            words[words.index("vdd")] = f"vdd_{name}"
            lines.append(f"vprobe_{name} vdd vdd_{name} 0")
            blocks.append(name)
            line = " ".join(words)
        lines.append(line)
    if not blocks:
        raise WaveError("no block instances found in nuthatch_sdm")
    return "\n".join(lines), blocks


def deck(header, netlist):
    top, blocks = probed_top(TOP.read_text())
    top = "\n".join(line for line in top.splitlines() if not line.lower().startswith(".include"))
    # the bench's own copy of the top level gives way to the probed one
    body, inside = [], False
    for line in inline(BENCH, ROOT):
        words = line.lower().split()
        if words[:2] == [".subckt", "nuthatch_sdm"]:
            inside = True
        if not inside:
            body.append(line)
        if inside and words[:1] == [".ends"]:
            inside = False
    # a probe carries the block's supply current from its + node, vdd, into the block
    measures, saves = [], ["v(vdd)"]
    for name in blocks:
        saves.append(f"i(v.xdut.vprobe_{name})")
        measures.append(f"let {name}_p = v(vdd) * i(v.xdut.vprobe_{name})")
        measures.append(f"meas tran {name}_w avg {name}_p from=16u to=128u")
        measures.append(f"let {name}_uw = 1e6 * {name}_w")
        measures.append(f'echo "{name}_uw = $&{name}_uw"')
    text = "\n".join([body[0], f".include {header}", f".include {netlist}", top, *body[1:], ""])
    marker = "echo \"power_uw = $&power_uw\""
    if text.count(marker) != 1:
        raise WaveError("the power bench no longer prints power_uw once")
    text = text.replace(marker, marker + "\n" + "\n".join(measures))
    marker = ".tran 50n 128u"
    if text.count(marker) != 1:
        raise WaveError("the power bench no longer runs .tran 50n 128u once")
    text = text.replace(marker, f".save {' '.join(saves)}\n{marker}")
    return text, blocks


def run():
    folder = Path(environment("SIGNOFF_DIR"))
    text, blocks = deck(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    (folder / "blocks.sp").write_text(text)
    finished = subprocess.run(["ngspice", "-b", "blocks.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=MINUTES * 60)
    log = finished.stdout + finished.stderr
    (folder / "blocks.log").write_text(log)
    if finished.returncode != 0 or "\nError" in log:
        raise WaveError("ngspice failed; see blocks.log")
    values = noise.printed_values(log, ["power_uw"] + [f"{name}_uw" for name in blocks])
    for name, value in values.items():
        print(f"{name} = {value:.2f}")


def main():
    return bench_main(run)


if __name__ == "__main__":
    sys.exit(main())
