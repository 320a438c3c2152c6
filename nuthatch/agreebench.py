"""Command bench agree: the whole circuit and the model on the same sampled input.

Run by signoff once a corner as python3 -m nuthatch.agreebench. The transistor run and the
model's block runs go side by side. The model runs without noise, because the transistors
are silent in transient, on the input that the transistor run sampled in each cycle, with
the trim word that the bench holds on the pins (+1/2 step).
"""

import subprocess
import sys
from pathlib import Path

import numpy as np

from . import bench, blocks, model, post
from .bench import environment
from .waves import WaveError, read_table

SETTLE = 8
COUNT = 64
BENCH_WORD = 0
MINUTES = 60


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise WaveError("no finite steps to average")
    return float(np.sqrt(np.mean(values ** 2)))


def transistor_steps(table, vdd, a1, settle=SETTLE, count=COUNT):
    """The transistors' first-integrator steps, the steps of feedback on every cycle with the
    same bits, the inputs and the bits, for cycles 1 .. settle + count."""
    args = post.parse(["demo", "--settle", str(settle), "--count", str(count)])
    bits, u1, _, inputs, *_ = post.segment(table, args, 1, settle + count, vdd)
    steps = np.diff(u1)
    every = a1 * (inputs[:-1] - bits)
    return steps, every, inputs[:-1], bits


def trace_steps(path, count):
    """First-integrator steps of a model trace (u1 after each cycle, from a cleared state)."""
    if not Path(path).is_file():
        raise WaveError(f"{path}: no such trace")
    lines = Path(path).read_text().split("\n")
    if not lines or lines[0].split() != ["cycle", "x", "u1", "u2", "bit"]:
        raise WaveError(f"{path} is not a model trace")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) != count or any(len(row) != 5 or row[4] not in ("0", "1") for row in rows):
        raise WaveError(f"{path} holds {len(rows)} cycles, not {count} of five fields")
    try:
        u1 = np.array([0.0] + [float(row[2]) for row in rows])
    except ValueError as error:
        raise WaveError(f"{path}: {error}") from None
    if not np.all(np.isfinite(u1)):
        raise WaveError(f"{path}: a state is not finite")
    bits = np.array([1.0 if row[4] == "1" else -1.0 for row in rows])
    return np.diff(u1), bits


def step_error_pct(model_rms, transistor_rms):
    if transistor_rms <= 0:
        raise WaveError("the transistors' first integrator did not move")
    return 100 * abs(model_rms - transistor_rms) / transistor_rms


def model_run(binary, params, folder, inputs, sac, name):
    folder = Path(folder).resolve()
    path = folder / f"{name}_inputs.txt"
    path.write_text("\n".join(f"{value:.9e}" for value in inputs) + "\n")
    trace = folder / f"{name}_trace.txt"
    arguments = [str(Path(binary).resolve()), f"+params={Path(params).resolve()}", f"+inputs={path}", f"+trace={trace}", f"+cycles={len(inputs)}",
                 "+settle=0", "+seed=0", f"+sac={int(sac)}", f"+trim={BENCH_WORD}"]
    finished = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        raise WaveError(f"the model run {name} failed; see {name}.log")
    return trace_steps(trace, len(inputs))


def run():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    celsius = float(environment("SIGNOFF_TEMP"))

    # transistors in the background while the blocks run
    place = folder / "circuit"
    circuit, log = bench.start(blocks.deck("benches/agree.sp", header, netlist), place)
    try:
        block = blocks.model_figures(header, netlist, folder / "blocks", celsius)
        params = blocks.write_params(folder / "params.txt", block)
        binary = model.build(folder / "model")
    finally:
        _, failed = bench.finish(circuit, log, place, MINUTES)
    if failed:
        raise WaveError(f"ngspice failed on the whole circuit, {failed}; see circuit/run.log")

    table = read_table(place / "samples.txt")
    steps, every, inputs, bits = transistor_steps(table, vdd, block["figures"]["a1"])
    model_steps, model_bits = model_run(binary, params, folder, inputs, True, "sac")
    model_every, _ = model_run(binary, params, folder, inputs, False, "every_cycle")

    window = slice(SETTLE, None)
    circuit_rms, model_rms = rms(steps[window]), rms(model_steps[window])
    print(f"rms_step1_circuit = {circuit_rms:.5f}")
    print(f"rms_step1_model = {model_rms:.5f}")
    print(f"rms_step1_every_cycle_circuit = {rms(every[window]):.5f}")
    print(f"rms_step1_every_cycle_model = {rms(model_every[window]):.5f}")
    print(f"step_cut_circuit_pct = {100 * (1 - circuit_rms / rms(every[window])):.2f}")
    print(f"step_cut_model_pct = {100 * (1 - model_rms / rms(model_every[window])):.2f}")
    print(f"bits_equal_pct = {100 * np.mean(model_bits == bits):.1f}")
    print(f"step_error_pct = {step_error_pct(model_rms, circuit_rms):.3f}")
    args = post.parse(["demo", "--settle", str(SETTLE), "--count", str(COUNT)])
    post.print_decisions(post.decision_check(table, args, 1, SETTLE + COUNT, vdd))


def main():
    return bench.main(run)


if __name__ == "__main__":
    sys.exit(main())
