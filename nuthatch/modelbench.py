"""Command bench model: block runs at the corner, the tester's trim search, then the model's figures.

Run by signoff once a corner and sample as python3 -m nuthatch.modelbench.
"""

import sys
from pathlib import Path

import numpy as np

from . import blocks, model, spectrum, trim
from .bench import environment
from .bench import main as bench_main

# dynamic range from the sweep's lowest tone, where SNDR rises with the level one for one
LOW_LEVEL_DBFS = model.SAC_LEVELS_DBFS[0]


def print_blocks(block):
    figures = block["figures"]
    gains = [gain for _, gain in block["curve"]]
    print(f"a1 = {figures['a1']:.6f}")
    print(f"a2 = {figures['a2']:.6f}")
    print(f"units12 = {figures['units12']:.6f}")
    print(f"unit3 = {figures['unit3']:.6f}")
    print(f"unit3_weight_pct = {blocks.unit3_weight_pct(figures):.4f}")
    print(f"load2 = {figures['load2']:.4f}")
    print(f"imbalance_pct = {50 * (block['imbalance_levels'][-0.5] + block['imbalance_levels'][0.5]):.4f}")
    print(f"trim_step_pct = {100 * (block['imbalance_levels'][15.5] - block['imbalance_levels'][0.5]) / 15:.4f}")
    print(f"gain1_wide_min_db = {min(gains):.3f}")
    print(f"swing1_fs = {figures['swing1']:.4f}")
    print(f"tau1_ns = {figures['tau1'] * 1e9:.3f}")
    print(f"settle_time_ns = {figures['settle_time'] * 1e9:.2f}")
    print(f"slew1_v_per_us = {figures['slew1'] * blocks.FULL_SCALE * 1e-6:.3f}")
    print(f"gain2_db = {20 * np.log10(figures['gain2']):.3f}")
    print(f"offset_mv = {figures['offset'] * blocks.FULL_SCALE * 1e3:.4f}")
    print(f"hysteresis_mv = {figures['hysteresis'] * blocks.FULL_SCALE * 1e3:.4f}")
    print(f"noise_uvrms = {block['inband_uvrms']:.3f}")


def run():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    celsius = float(environment("SIGNOFF_TEMP"))

    block = blocks.model_figures(header, netlist, folder / "blocks", celsius)
    print_blocks(block)
    params = blocks.write_params(folder / "params.txt", block)
    binary = model.build(folder / "model")
    records = folder / "records"
    records.mkdir(exist_ok=True)

    # trim as the tester sets it
    word, readings = model.tester(binary, params, records)
    print(f"trim_word = {word}")
    print(f"trim_level = {trim.word_to_level(word):g}")
    print(f"trim_readings = {len(readings)}")
    print(f"hd2_dbc = {dict(readings)[word]:.2f}")

    # SNDR, SAC on and off, the same seeds
    low_bin, high_bin = spectrum.band_bins(model.SHORT["length"], model.RATE)
    print(f"band_low_hz = {low_bin * model.RATE / model.SHORT['length']:.2f}")
    print(f"band_high_hz = {high_bin * model.RATE / model.SHORT['length']:.2f}")
    sndr_on, values_on, runs_on = model.seed_means(binary, params, records, word, sac=True, prefix="on")
    sndr_off, values_off, runs_off = model.seed_means(binary, params, records, word, sac=False, prefix="off")
    print(f"sndr_seed_min_db = {values_on.min():.3f}")
    print(f"sndr_seed_max_db = {values_on.max():.3f}")
    print(f"sndr_sac_off_db = {sndr_off:.3f}")
    print(f"sndr_db = {sndr_on:.3f}")
    print(f"sac_off_delta_db = {abs(sndr_off - sndr_on):.3f}")

    # SAC's cut of the first integrator's step, and its swing
    step_on = np.sqrt(np.mean([run["rms_step1"] ** 2 for run in runs_on]))
    step_every = np.sqrt(np.mean([run["rms_step1"] ** 2 for run in runs_off]))
    print(f"rms_step1_sac = {step_on:.5f}")
    print(f"rms_step1_every_cycle = {step_every:.5f}")
    print(f"step_cut_pct = {100 * (1 - step_on / step_every):.2f}")
    peak = max(run["peak_u1"] for run in runs_on)
    print(f"peak_u1_fs = {peak:.4f}")
    print(f"peak_u1_mv = {1e3 * peak * blocks.FULL_SCALE / 2:.1f}")

    # SAC on and off over the levels, and the dynamic range from the lowest
    rows = model.level_sweep(binary, params, records, word)
    (folder / "sac_levels.txt").write_text("level_dbfs sndr_sac_db sndr_no_sac_db\n"
                                           + "".join(f"{level:g} {on:.3f} {off:.3f}\n" for level, on, off in rows))
    level, gap = model.largest_gap(rows)
    print(f"sac_levels_worst_dbfs = {level:g}")
    print(f"sac_levels_delta_db = {gap:.3f}")
    # SAC's own cost, apart from levels where the conventional loop does worse
    level, shortfall = model.largest_shortfall(rows)
    print(f"sac_levels_shortfall_dbfs = {level:g}")
    print(f"sac_levels_shortfall_db = {shortfall:.3f}")
    low = {row[0]: row[1] for row in rows}[LOW_LEVEL_DBFS]
    print(f"sndr_low_db = {low:.3f}")
    print(f"dr_db = {low - LOW_LEVEL_DBFS:.3f}")


def main():
    return bench_main(run)


if __name__ == "__main__":
    sys.exit(main())
