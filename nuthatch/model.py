"""The loop model built with Verilator and run on tones, with SNDR and HD2 of its bit records."""

import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spectrum, trim
from .waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/model_main.sv", "model/nuthatch_model.sv", "rtl/sac_ctrl.sv"]
RATE = 500e3

# records of the model's figures and of the trim search
SHORT = {"cycles": 65536, "bin": 131, "length": 65536, "settle": 4096}
LONG = {"cycles": 1 << 20, "bin": 2097, "length": 1 << 20, "settle": 4096}
MINUS_3_DBFS = 10 ** (-3 / 20)
SEEDS = range(1, 9)
# levels of the sweep of SNDR with SAC on and off
SAC_LEVELS_DBFS = tuple(float(level) for level in range(-60, -5, 3))
# The benches run their model processes one at a time: signoff counts a command bench as one
# core and runs eight at once. make model-curves runs alone and takes four.
WORKERS = 1
SUMMARY = ("cycles", "rms_step1", "peak_step1", "peak_u1")


# ideal blocks: OTA gains of 0 and a time constant of 0 stand for ideal OTAs in the model
IDEAL = {"a1": 0.25, "a2": 0.25, "load2": 0.4375, "units12": 0.125, "even12": 0.0, "unit3": 0.0625, "gain2": 0.0,
         "tau1": 0.0, "slew1": 1e12, "settle_time": 0.94e-6, "swing1": 10.0, "offset": 0.0, "hysteresis": 0.0,
         "noise_rms": 0.0}
IDEAL_CURVE = [(-2.0, 300.0), (2.0, 300.0)]


def ideal_block(curve=IDEAL_CURVE, imbalance=0.0, **figures):
    """Block figures of ideal blocks for write_params, with the named figures changed."""
    unknown = [name for name in figures if name not in IDEAL]
    if unknown:
        raise WaveError(f"no model figure {', '.join(unknown)}")
    return {"figures": {**IDEAL, **figures}, "curve": list(curve), "imbalance": [imbalance] * 32}


def build(folder):
    """Compile the model into folder and return the binary."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # gcc's -O2 in place of Verilator's default -Os runs a record about 15 % faster with the same bits
    command = ["verilator", "--binary", "-O3", "--top-module", "model_main", "-Mdir", "obj_dir", "-o", "nuthatch_model",
               "-MAKEFLAGS", "OPT_FAST=-O2", *[str(ROOT / source) for source in SOURCES]]
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "build.log").write_text(run.stdout + run.stderr)
    binary = folder / "obj_dir" / "nuthatch_model"
    if run.returncode != 0 or not binary.is_file():
        raise WaveError(f"Verilator could not build the model; see {folder / 'build.log'}")
    return binary


def summary(text):
    """The figures that a model run prints at its end."""
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name in SUMMARY:
            values[name] = float(value)
    missing = [name for name in SUMMARY if name not in values or not math.isfinite(values[name])]
    if missing:
        raise WaveError(f"the model printed no {', '.join(missing)}")
    return values


def run(binary, params, folder, name, record=SHORT, amplitude=MINUS_3_DBFS, seed=0, sac=True, word=16, extra=()):
    """One model run; returns its summary and its bits (+1/-1)."""
    # the run starts in folder, so every path it is given must be absolute
    folder = Path(folder).resolve()
    bits = folder / f"{name}.bits"
    arguments = [str(Path(binary).resolve()), f"+params={Path(params).resolve()}", f"+bits={bits}", f"+cycles={record['cycles']}",
                 f"+settle={record['settle']}", f"+bin={record['bin']}", f"+length={record['length']}",
                 f"+amplitude={amplitude:.12e}", f"+seed={seed}", f"+sac={int(sac)}", f"+trim={word}", *extra]
    finished = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        raise WaveError(f"the model run {name} failed; see {name}.log")
    figures = summary(finished.stdout)
    samples = spectrum.read_bits(bits, record["cycles"])
    bits.unlink()
    return figures, samples


TRACE_HEADER = ["cycle", "x", "u1", "u2", "bit"]


def read_trace(path, count):
    """u1 and u2 from a cleared state (one longer than the bits), the bits (+1/-1) and the inputs of a model trace."""
    if not Path(path).is_file():
        raise WaveError(f"{path}: no such trace")
    lines = Path(path).read_text().split("\n")
    if lines[0].split() != TRACE_HEADER:
        raise WaveError(f"{path} is not a model trace")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) != count or any(len(row) != 5 or row[4] not in ("0", "1") for row in rows):
        raise WaveError(f"{path} holds {len(rows)} cycles, not {count} of five fields")
    try:
        table = np.array([[float(value) for value in row[1:4]] for row in rows])
    except ValueError as error:
        raise WaveError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a value is not finite")
    u1 = np.concatenate([[0.0], table[:, 1]])
    u2 = np.concatenate([[0.0], table[:, 2]])
    bits = np.array([1.0 if row[4] == "1" else -1.0 for row in rows])
    return {"u1": u1, "u2": u2, "bits": bits, "x": table[:, 0]}


def trace(binary, params, folder, name, inputs, sac=True, seed=0, word=16):
    """A model run on a list of inputs from reset, with its per-cycle trace (see read_trace)."""
    folder = Path(folder).resolve()
    path = folder / f"{name}_inputs.txt"
    path.write_text("\n".join(f"{value:.12e}" for value in inputs) + "\n")
    table = folder / f"{name}_trace.txt"
    arguments = [str(Path(binary).resolve()), f"+params={Path(params).resolve()}", f"+inputs={path}", f"+trace={table}",
                 f"+cycles={len(inputs)}", "+settle=0", f"+seed={seed}", f"+sac={int(sac)}", f"+trim={word}"]
    finished = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        raise WaveError(f"the model run {name} failed; see {name}.log")
    return read_trace(table, len(inputs))


def sndr(samples, record=SHORT):
    return spectrum.analyse(samples, RATE, record["bin"], count=record["length"])["sndr_db"]


def hd2(samples, record=LONG):
    return spectrum.harmonic_dbc(samples, RATE, record["bin"], order=2, count=record["length"])


def parallel(jobs, workers=WORKERS):
    """Run (function, arguments) pairs on workers threads, each starting its own model process."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


def tester(binary, params, folder, seed=1, prefix="search"):
    """The tester's trim procedure on long records: the word it holds and its readings."""
    def measure(word):
        _, samples = run(binary, params, folder, f"{prefix}_{word}", LONG, seed=seed, word=word)
        return hd2(samples)
    return trim.search(measure)


def exhaustive(binary, params, folder, seed=1, prefix="search", known=()):
    """HD2 of every trim word on the same long records as the search, whose readings it reuses.

    The model is deterministic for a seed, so a word that the search measured reads the same.
    """
    table = dict(known)

    def measure_word(word):
        _, samples = run(binary, params, folder, f"{prefix}_{word}", LONG, seed=seed, word=word)
        return hd2(samples)
    missing = [word for word in range(32) if word not in table]
    table.update(zip(missing, parallel([(measure_word, (word,)) for word in missing])))
    best, _ = trim.sweep(lambda word: table[word])
    return best, table


def seed_means(binary, params, folder, word, amplitude=MINUS_3_DBFS, sac=True, prefix="seed"):
    """SNDR and first-integrator figures of seeds 1 to 8, and their mean SNDR."""
    def one(seed):
        figures, samples = run(binary, params, folder, f"{prefix}_{seed}", SHORT, amplitude=amplitude,
                               seed=seed, sac=sac, word=word)
        return sndr(samples), figures
    results = parallel([(one, (seed,)) for seed in SEEDS])
    values = np.array([value for value, _ in results])
    return float(values.mean()), values, [figures for _, figures in results]


def level_sweep(binary, params, folder, word, levels=SAC_LEVELS_DBFS):
    """(level, SNDR with SAC, SNDR without) at each level, each the mean of seeds 1 to 8, the same seeds on and off."""
    rows = []
    for level in levels:
        amplitude = 10 ** (level / 20)
        on, _, _ = seed_means(binary, params, folder, word, amplitude=amplitude, sac=True, prefix="level_on")
        off, _, _ = seed_means(binary, params, folder, word, amplitude=amplitude, sac=False, prefix="level_off")
        rows.append((level, on, off))
    return rows


def largest_gap(rows):
    """The level and size of the largest |SNDR with SAC - SNDR without| over a sweep's rows."""
    if not rows:
        raise WaveError("no levels to compare")
    for level, on, off in rows:
        if not (math.isfinite(on) and math.isfinite(off)):
            raise WaveError(f"SNDR at {level:g} dBFS is not a number")
    level, on, off = max(rows, key=lambda row: abs(row[1] - row[2]))
    return level, abs(on - off)


def largest_shortfall(rows):
    """The level and size of the largest SNDR without SAC - SNDR with it, which is negative where SAC leads everywhere."""
    largest_gap(rows)
    level, on, off = max(rows, key=lambda row: row[2] - row[1])
    return level, off - on
