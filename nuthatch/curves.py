"""The datasheet's model curves from the block figures of one model run.

python3 -m nuthatch.curves PARAMS RECORD_TXT IMAGE_FOLDER LABEL builds the model, and writes
the figures to RECORD_TXT and three PNGs: SNDR against input level with SAC on and off, the
-3 dBFS spectrum, and HD2 against the trim word with a 2 % imbalance added to unit 3.
"""

import sys
import tempfile
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import model, spectrum, trim  # noqa: E402
from .waves import WaveError  # noqa: E402

# Below about -70 dBFS the tone sinks into the noise, where the spectrum check refuses it.
LEVELS_DBFS = np.arange(-66.0, 1.0, 3.0)
CURVE_SEEDS = (1, 2, 3, 4)
IMBALANCE = 0.02


def shifted_params(params, folder, extra):
    """A copy of a parameter file with extra added to unit 3's imbalance at every word."""
    lines = []
    for line in Path(params).read_text().splitlines():
        name, value = line.split()
        if name.startswith("imbalance_"):
            value = f"{float(value) + extra:.12e}"
        lines.append(f"{name} {value}")
    path = Path(folder) / "params_shifted.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def level_curve(binary, params, folder, word):
    """Mean SNDR over a few seeds at each input level, SAC on and off, and the records refused.

    A record whose spectrum the tone check refuses (a tone lost in noise, or spurs of an
    overloaded loop beside it) is left out of its level's mean and counted.
    """
    rows, refused = [], []
    for level in LEVELS_DBFS:
        means = []
        for sac in (True, False):
            def one(seed):
                _, samples = model.run(binary, params, folder, f"level_{sac}_{seed}", amplitude=10 ** (level / 20),
                                       seed=seed, sac=sac, word=word)
                try:
                    return model.sndr(samples)
                except WaveError as error:
                    refused.append(f"{level:.0f} dBFS, SAC {'on' if sac else 'off'}, seed {seed}: {error}")
                    return None
            values = [value for value in model.parallel([(one, (seed,)) for seed in CURVE_SEEDS], workers=4) if value is not None]
            means.append(float(np.mean(values)) if values else float("nan"))
        rows.append((float(level), *means))
    return rows, refused


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m nuthatch.curves PARAMS RECORD_TXT IMAGE_FOLDER LABEL", file=sys.stderr)
        return 2
    params, record, images, label = Path(argv[0]), Path(argv[1]), Path(argv[2]), argv[3]
    try:
        if not params.is_file():
            raise WaveError(f"{params}: no such parameter file")
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(scratch)
            binary = model.build(folder / "model")
            word, readings = model.tester(binary, params, folder)
            lines = [f"# model curves from {params}, {label}", f"trim_word = {word}",
                     f"trim_level = {trim.word_to_level(word):g}"]

            # SNDR against level
            rows, refused = level_curve(binary, params, folder, word)
            lines.append("# level_dbfs sndr_sac_db sndr_no_sac_db (mean of seeds 1 to 4)")
            lines += [f"{level:.0f} {on:.2f} {off:.2f}" for level, on, off in rows]
            lines += [f"# refused: {text}" for text in refused]
            peak = rows[int(np.nanargmax([row[1] for row in rows]))]
            lines.append(f"peak_sndr_db = {peak[1]:.2f} at {peak[0]:.0f} dBFS")

            # spectrum at -3 dBFS
            _, samples = model.run(binary, params, folder, "spectrum", seed=1, word=word)
            found = spectrum.analyse(samples, model.RATE, model.SHORT["bin"], count=model.SHORT["length"])
            lines.append(f"spectrum_sndr_db = {found['sndr_db']:.2f}")
            lines += [f"spectrum_hd{order}_dbc = {level:.2f}" for order, level in sorted(found["harmonics_dbc"].items())]
            power = spectrum.power_spectrum(samples)

            # HD2 against the trim word, 2 % imbalance added
            shifted = shifted_params(params, folder, IMBALANCE)
            best, table = model.exhaustive(binary, shifted, folder, prefix="hd2")
            lines.append("# trim_level hd2_dbc (unit 3 imbalance +2 %, 2^20 samples, seed 1)")
            lines += [f"{trim.word_to_level(word_index):g} {table[word_index]:.2f}"
                      for word_index in sorted(table, key=trim.word_to_level)]
            lines.append(f"hd2_best_level = {trim.word_to_level(best):g}")

        record.parent.mkdir(parents=True, exist_ok=True)
        record.write_text("\n".join(lines) + "\n")
        images.mkdir(parents=True, exist_ok=True)

        figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
        axes.plot([row[0] for row in rows], [row[1] for row in rows], marker=".", label="SAC on")
        axes.plot([row[0] for row in rows], [row[2] for row in rows], marker=".", linestyle="--", label="SAC off")
        axes.set_xlabel("input level (dBFS)")
        axes.set_ylabel("SNDR (dB)")
        axes.grid(True, linewidth=0.3)
        axes.legend()
        axes.set_title(f"model, {label}")
        figure.tight_layout()
        figure.savefig(images / "model-sndr-level.png")
        plt.close(figure)

        frequency = np.arange(power.size) * model.RATE / model.SHORT["length"]
        figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
        axes.semilogx(frequency[1:] / 1e3, 10 * np.log10(np.maximum(power[1:], 1e-20) / 0.5), linewidth=0.5)
        for edge in spectrum.BAND:
            axes.axvline(edge / 1e3, color="tab:gray", linestyle=":", linewidth=0.8)
        axes.set_xlabel("frequency (kHz)")
        axes.set_ylabel("dBFS")
        axes.set_ylim(-160, 5)
        axes.set_title(f"model, {label}, -3 dBFS 999.5 Hz, 65536 samples")
        figure.tight_layout()
        figure.savefig(images / "model-spectrum.png")
        plt.close(figure)

        figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
        levels = sorted(trim.word_to_level(word_index) for word_index in table)
        axes.plot(levels, [table[trim.level_to_word(level)] for level in levels], marker=".")
        axes.axhline(-75, color="tab:red", linestyle=":", linewidth=0.8)
        axes.set_xlabel("trim level (steps of 0.25 %)")
        axes.set_ylabel("HD2 (dBc)")
        axes.grid(True, linewidth=0.3)
        axes.set_title(f"model, {label}, unit 3 imbalance +2 %")
        figure.tight_layout()
        figure.savefig(images / "model-hd2-trim.png")
        plt.close(figure)
    except (WaveError, trim.TrimError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
