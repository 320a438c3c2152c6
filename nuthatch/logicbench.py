"""Command bench logic: the SAC logic's testbench in Verilator and its reset test in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sac_ctrl.sv"
MODEL = ROOT / "model" / "nuthatch_model.sv"
LOGIC_BENCH = ROOT / "benches" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "reset_tb.sv"
MINUTES = 10
SHOWN_MISSES = 20

LOGIC_FIGURES = ("failures", "settling_cycles_max", "checks")
RESET_FIGURES = ("reset_unknowns", "checks")


def run(command, folder, name):
    """Run one tool in the folder with its output in NAME.log, and return that output."""
    log_path = Path(folder) / f"{name}.log"
    try:
        with open(log_path, "w") as log:
            code = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=MINUTES * 60).returncode
    except FileNotFoundError:
        raise WaveError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise WaveError(f"{name} ran out of its {MINUTES} minutes; see {name}.log") from None
    if code != 0:
        raise WaveError(f"{name} exited with {code}; see {name}.log")
    return log_path.read_text(errors="replace")


def read_figures(text, names, source):
    """Each named figure, printed exactly once as a whole number."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S*)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise WaveError(f"{source} printed {name} {len(values)} times")
        if not re.fullmatch(r"\d+", values[0]):
            raise WaveError(f"{source} printed {name} as {values[0]!r}")
        found[name] = int(values[0])
    return found


def figures(logic_text, reset_text):
    """The bench's figures from the two logs; a run that checked nothing is no run."""
    logic = read_figures(logic_text, LOGIC_FIGURES, "the logic testbench")
    reset = read_figures(reset_text, RESET_FIGURES, "the reset test")
    if logic["checks"] == 0 or reset["checks"] == 0:
        raise WaveError("a testbench made no checks")
    return {
        "failures": logic["failures"],
        "reset_unknowns": reset["reset_unknowns"],
        "settling_cycles_max": logic["settling_cycles_max"],
        "checks": logic["checks"],
        "reset_checks": reset["checks"],
    }


def simulate(folder):
    """Build both benches from source in the folder, run them, and return their logs."""
    folder = Path(folder)
    shutil.rmtree(folder / "logic_tb.obj", ignore_errors=True)
    (folder / "reset_tb.vvp").unlink(missing_ok=True)
    run(["verilator", "--binary", "-O3", "--top-module", "logic_tb", "-Mdir", "logic_tb.obj", "-o", "logic_tb",
         str(LOGIC_BENCH), str(MODEL), str(RTL)], folder, "logic_build")
    logic_text = run([str(folder / "logic_tb.obj" / "logic_tb")], folder, "logic_tb")
    run(["iverilog", "-g2012", "-o", "reset_tb.vvp", str(RESET_BENCH), str(RTL)], folder, "reset_build")
    reset_text = run(["vvp", "-n", "reset_tb.vvp"], folder, "reset_tb")
    return logic_text, reset_text


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise WaveError("SIGNOFF_DIR is not set; run this under signoff")
        logic_text, reset_text = simulate(folder)
        found = figures(logic_text, reset_text)
    except (WaveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # the logic's first cycle misses, all others, and the switches in the loop
    lines = (logic_text + "\n" + reset_text).splitlines()
    cycle_misses = [line for line in lines if line.startswith("miss: cycle")]
    for line in cycle_misses[:SHOWN_MISSES]:
        print(line)
    if len(cycle_misses) > SHOWN_MISSES:
        print(f"{len(cycle_misses) - SHOWN_MISSES} more cycle misses in logic_tb.log")
    for line in lines:
        if line.startswith(("miss:", "bounds:", "switch ")) and not line.startswith("miss: cycle"):
            print(line)
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
