"""Command bench trim: block runs at the corner, then the tester's search against an exhaustive sweep.

Run by signoff once a corner as python3 -m nuthatch.trimbench. A 2 % imbalance of unit 3 is
added to the one that the block runs measure, in either sign.
"""

import sys
from pathlib import Path

from . import blocks, model, trim
from .bench import environment
from .bench import main as bench_main

IMBALANCE = 0.02


def untrimmed(block):
    """The block figures with the bank's half step taken out of every word."""
    levels = block["imbalance_levels"]
    middle = (levels[-0.5] + levels[0.5]) / 2
    return {**block, "imbalance": [middle] * 32}


def run():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    celsius = float(environment("SIGNOFF_TEMP"))

    block = blocks.model_figures(header, netlist, folder / "blocks", celsius)
    binary = model.build(folder / "model")
    errors, trimmed, before = [], [], []
    for name, extra in (("plus", IMBALANCE), ("minus", -IMBALANCE)):
        records = folder / name
        records.mkdir(exist_ok=True)
        params = blocks.write_params(folder / f"params_{name}.txt", block, extra_imbalance=extra)
        word, readings = model.tester(binary, params, records)
        best, table = model.exhaustive(binary, params, records, known=readings)
        plain = blocks.write_params(folder / f"params_{name}_untrimmed.txt", untrimmed(block), extra_imbalance=extra)
        _, samples = model.run(binary, plain, records, "untrimmed", model.LONG, seed=1)
        steps = trim.steps_between(word, best)
        print(f"{name}_search_level = {trim.word_to_level(word):g}")
        print(f"{name}_sweep_level = {trim.word_to_level(best):g}")
        print(f"{name}_readings = {len(readings)}")
        print(f"{name}_code_error_steps = {steps:g}")
        print(f"{name}_hd2_dbc = {table[word]:.2f}")
        print(f"{name}_hd2_best_dbc = {table[best]:.2f}")
        print(f"{name}_hd2_untrimmed_dbc = {model.hd2(samples):.2f}")
        errors.append(steps)
        trimmed.append(table[word])
        before.append(model.hd2(samples))
    print(f"code_error_steps = {trim.worst(*errors):g}")
    print(f"hd2_dbc = {trim.worst(*trimmed):.2f}")
    print(f"hd2_untrimmed_dbc = {trim.worst(*before):.2f}")


def main():
    return bench_main(run)


if __name__ == "__main__":
    sys.exit(main())
