"""Command bench agree: the whole circuit and the model on the same sampled input.

Run by signoff once a corner as python3 -m nuthatch.agreebench. The transistor run and the
model's block runs go side by side. The model runs without noise, because the transistors
are silent in transient, on the input that the transistor run sampled in each cycle, with
the trim word that the bench holds on the pins (+1/2 step). The first-integrator steps depend
on the SAC rule and a1 alone, so each side's second-integrator steps are also checked against
the loop equations, which is where unit 3 shows.
"""

import sys
from pathlib import Path

import numpy as np

from . import bench, blocks, loopcheck, model, post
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


def transistor_cycles(table, vdd, settle=SETTLE, count=COUNT):
    """The transistors' u1, u2 and inputs (one longer than the bits) and bits for cycles 1 .. settle + count."""
    args = post.parse(["demo", "--settle", str(settle), "--count", str(count)])
    bits, u1, u2, inputs, *_ = post.segment(table, args, 1, settle + count, vdd)
    return {"u1": u1, "u2": u2, "x": inputs, "bits": bits}


def every_cycle_steps(cycles, a1):
    """First-integrator steps with feedback on every cycle, on a run's own inputs and bits."""
    return a1 * (cycles["x"][: cycles["bits"].size] - cycles["bits"])


def step_error_pct(model_rms, transistor_rms):
    if transistor_rms <= 0:
        raise WaveError("the transistors' first integrator did not move")
    return 100 * abs(model_rms - transistor_rms) / transistor_rms


def second_stage_error_pct(cycles, skip=SETTLE):
    """Loop error of the second integrator's steps, % of full scale, with the debt replayed from the run's own bits."""
    bits = cycles["bits"]
    inputs = np.append(cycles["x"][: bits.size], 0.0)
    _, (_, error) = loopcheck.step_errors(cycles["u1"], cycles["u2"], bits.astype(int), inputs, skip=skip)
    return error


def worse_second_stage(circuit_pct, model_pct):
    """The larger of the two second-stage loop errors: each side must follow the loop equations."""
    return max(circuit_pct, model_pct)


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
    circuit = transistor_cycles(table, vdd)
    inputs = circuit["x"][:-1]
    sac = model.trace(binary, params, folder, "sac", inputs, sac=True, word=BENCH_WORD)
    every = model.trace(binary, params, folder, "every_cycle", inputs, sac=False, word=BENCH_WORD)

    window = slice(SETTLE, None)
    steps = {name: np.diff(cycles["u1"])[window] for name, cycles in (("circuit", circuit), ("model", sac), ("every", every))}
    circuit_rms, model_rms = rms(steps["circuit"]), rms(steps["model"])
    circuit_every = rms(every_cycle_steps(circuit, block["figures"]["a1"])[window])
    print(f"rms_step1_circuit = {circuit_rms:.5f}")
    print(f"rms_step1_model = {model_rms:.5f}")
    print(f"rms_step1_every_cycle_circuit = {circuit_every:.5f}")
    print(f"rms_step1_every_cycle_model = {rms(steps['every']):.5f}")
    print(f"step_cut_circuit_pct = {100 * (1 - circuit_rms / circuit_every):.2f}")
    print(f"step_cut_model_pct = {100 * (1 - model_rms / rms(steps['every'])):.2f}")
    print(f"bits_equal_pct = {100 * np.mean(sac['bits'] == circuit['bits']):.1f}")
    print(f"step_error_pct = {step_error_pct(model_rms, circuit_rms):.3f}")

    # second integrator against the loop equations, each side on its own bits
    circuit_second, model_second = second_stage_error_pct(circuit), second_stage_error_pct(sac)
    print(f"step2_loop_error_circuit_pct = {circuit_second:.4f}")
    print(f"step2_loop_error_model_pct = {model_second:.4f}")
    print(f"step2_loop_error_pct = {worse_second_stage(circuit_second, model_second):.4f}")

    args = post.parse(["demo", "--settle", str(SETTLE), "--count", str(COUNT)])
    post.print_decisions(post.decision_check(table, args, 1, SETTLE + COUNT, vdd))


def main():
    return bench.main(run)


if __name__ == "__main__":
    sys.exit(main())
