"""Command bench cmloop: each OTA's common-mode loop gain and phase margin, held in each phase.

Run by signoff once a corner and sample as python3 -m nuthatch.cmloopbench. It copies
$SIGNOFF_NETLIST with a probe at each OTA's CMFB control node, between the node and the gates
that it drives, runs benches/cmloop.sp on the copy and prints each loop's margins.
"""

import sys
from pathlib import Path

from . import heldloop
from .bench import environment, inline
from .bench import main as bench_main
from .noisebench import ngspice
from .waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cmloop.sp"

# OTA and its CMFB control node
PROBES = {"ota1": "ctrl", "ota2": "cmc"}
# held configurations of benches/held.inc: each step, then the pulse 1.2 us later
STEPS = (18.0e-6, 21.4e-6, 24.8e-6, 28.2e-6)
PULSE_DELAY = 1.2e-6
STEP_V = 1e-3
PULSE_A = 1e-6


def series_wave():
    """The series source steps by 1 mV in each held configuration, up and down in turn."""
    points, level = ["0 0"], 0.0
    for step in STEPS:
        points.append(f"{step:.6g} {level:g}")
        level = STEP_V - level
        points.append(f"{step + 10e-9:.6g} {level:g}")
    return "pwl(" + " ".join(points) + ")"


def shunt_wave():
    """The shunt source puts 2 fC into the probe in each held configuration."""
    points = ["0 0"]
    for step in STEPS:
        start = step + PULSE_DELAY
        points += [f"{start:.6g} 0", f"{start + 1e-9:.6g} {PULSE_A:g}", f"{start + 3e-9:.6g} {PULSE_A:g}",
                   f"{start + 4e-9:.6g} 0"]
    return "pwl(" + " ".join(points) + ")"


def probed(netlist, cell, node):
    """The netlist with a probe between the cell's node and every gate that the node drives."""
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell]
    if len(starts) != 1:
        raise WaveError(f"the netlist defines subcircuit {cell} {len(starts)} times, not once")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].lower().startswith((".ends", ".subckt"))), None)
    if end is None or not lines[end].lower().startswith(".ends"):
        raise WaveError(f"subcircuit {cell} has no .ends")
    gate = f"{node}_gate"
    moved = 0
    for index in range(start + 1, end):
        words = lines[index].split()
        if len(words) < 6 or words[0][0].lower() not in "xm" or lines[index].lstrip().startswith("+"):
            continue
        model = next((word for word in words[5:] if "=" not in word), words[5])
        if "fet" in model.lower() and words[2].lower() == node:
            words[2] = gate
            lines[index] = " ".join(words)
            moved += 1
    if not moved:
        raise WaveError(f"no transistor in {cell} has its gate on {node}")
    probe = [f"vprobe_step {node}_inj {node} {series_wave()}",
             f"vprobe {node}_inj {gate} 0",
             f"iprobe 0 {node}_inj {shunt_wave()}"]
    return "\n".join(lines[:end] + probe + lines[end:]) + "\n", moved


def figures(log):
    found = {}
    for ota in PROBES:
        output_cm, drift = heldloop.clocked_state(log, ota)
        names = ("held_time", f"{ota}_fb", f"{ota}_fw", f"{ota}_ifb", f"{ota}_ifw")
        margins = heldloop.held_margins(log, names)
        needed = ("phase1", "phase2", "reset1", "reset2")
        if any(name not in margins for name in needed):
            raise WaveError(f"the cmloop deck held {sorted(margins)}, not {list(needed)}")
        reset = min(margins["reset1"][1], margins["reset2"][1])
        found[ota] = {
            "outcm_mv": 1e3 * (output_cm - heldloop.VCM),
            "cm_drift_mv": 1e3 * drift,
            "cm_pm1_deg": margins["phase1"][1],
            "cm_pm2_deg": margins["phase2"][1],
            "cm_pmr_deg": reset,
            "cm_pm_deg": min(margins["phase1"][1], margins["phase2"][1], reset),
            "cm_crossover1_mhz": margins["phase1"][0] * 1e-6,
            "cm_crossover2_mhz": margins["phase2"][0] * 1e-6,
            "cm_crossover_reset1_mhz": margins["reset1"][0] * 1e-6,
            "cm_crossover_reset2_mhz": margins["reset2"][0] * 1e-6,
        }
    return found


def run():
    header = environment("SIGNOFF_HEADER")
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))

    text = netlist.read_text()
    for ota, node in PROBES.items():
        text, gates = probed(text, ota, node)
        print(f"{ota}_probed_gates = {gates}")
    copy = folder / "cmloop_cells.spice"
    copy.write_text(text)

    lines = inline(DECK, ROOT)
    deck = "\n".join([lines[0], f".include {header}", f".include {copy}", *lines[1:], ""])
    log = ngspice(deck, folder, "cmloop")
    for ota, values in figures(log).items():
        for name, value in values.items():
            print(f"{ota}_{name} = {value:.4f}")


def main():
    return bench_main(run)


if __name__ == "__main__":
    sys.exit(main())
