import shutil
from pathlib import Path

import pytest

from nuthatch import post, transferbench
from nuthatch.waves import WaveError
from test_post import CASES, clear_cycles, figures, write_table

LEVELS = [-0.85, -0.25, 0.25, 0.85]


def level_folders(tmp_path, levels, flips=None):
    folders = []
    for index, level in enumerate(levels):
        folder = tmp_path / f"level{index}"
        folder.mkdir()
        write_table(folder, [(level, 161)], flips=flips if index == 2 else None)
        folders.append(folder)
    return folders


def test_levels_of_an_ideal_loop(tmp_path, capsys):
    transferbench.figures(level_folders(tmp_path, LEVELS), post.parse(["dcmean"]), 1.8, LEVELS)
    found = figures(capsys.readouterr().out)
    assert found["max_error"] < 0.04
    assert found["mean_0"] == pytest.approx(-0.85, abs=0.04)
    assert found["mean_3"] == pytest.approx(0.85, abs=0.04)
    assert found["wrong_decisions"] == 0
    assert found["step_error_pct"] < 1e-3


def test_levels_in_the_wrong_order(tmp_path, capsys):
    transferbench.figures(level_folders(tmp_path, LEVELS[::-1]), post.parse(["dcmean"]), 1.8, LEVELS)
    found = figures(capsys.readouterr().out)
    assert found["max_error"] > 1.0
    assert found["worst_input"] in (-0.85, 0.85)


def test_a_wrong_decision_in_one_level(tmp_path, capsys):
    cycle = clear_cycles(0.25, 161)[0]
    transferbench.figures(level_folders(tmp_path, LEVELS, flips={cycle: 0.75}), post.parse(["dcmean"]), 1.8, LEVELS)
    assert figures(capsys.readouterr().out)["wrong_decisions"] == 1


def test_a_missing_or_garbled_level_fails(tmp_path):
    folders = level_folders(tmp_path, LEVELS)
    (folders[1] / "samples.txt").unlink()
    with pytest.raises(WaveError):
        transferbench.figures(folders, post.parse(["dcmean"]), 1.8, LEVELS)
    shutil.copy(CASES / "garbled_samples.txt", folders[1] / "samples.txt")
    with pytest.raises(WaveError):
        transferbench.figures(folders, post.parse(["dcmean"]), 1.8, LEVELS)
    with pytest.raises(WaveError):
        transferbench.figures(folders[:3], post.parse(["dcmean"]), 1.8, LEVELS)


def test_level_deck_sets_the_input_and_takes_the_netlist():
    text = transferbench.level_deck(-0.25, "/corner/header.spice", "/corner/cells.spice")
    lines = text.splitlines()
    assert lines[1] == ".include /corner/header.spice"
    assert lines[2] == ".include /corner/cells.spice"
    assert "vinp_source vinp_s 0 0.800000" in text
    assert "vinn_source vinn_s 0 1.000000" in text
    # cells come from the netlist alone, and no include is left for signoff's $ROOT
    assert text.count(".include") == 2
    assert "$ROOT" not in text and "@INP@" not in text and "@INN@" not in text


def test_level_deck_refuses_a_level_beyond_full_scale():
    with pytest.raises(WaveError):
        transferbench.level_deck(1.2, "/h", "/n")
