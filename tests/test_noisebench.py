from pathlib import Path

import pytest

from nuthatch import blocks, noisebench
from nuthatch.waves import WaveError

CASES = Path(__file__).parent / "cases"


def test_raw_levels_take_the_last_point_of_each_node():
    levels = noisebench.raw_levels(CASES / "state_rawfile.txt")
    assert levels == {"vdd": pytest.approx(1.799), "xota1.ctrl": pytest.approx(0.6595)}


def test_raw_levels_fail_on_a_cut_or_missing_file(tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join((CASES / "state_rawfile.txt").read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(WaveError):
        noisebench.raw_levels(cut)
    with pytest.raises(WaveError):
        noisebench.raw_levels(tmp_path / "missing.raw")
    plain = tmp_path / "plain.raw"
    plain.write_text("not a rawfile\n")
    with pytest.raises(WaveError):
        noisebench.raw_levels(plain)


def test_initial_conditions_name_every_node():
    lines = noisebench.initial_conditions({"vdd": 1.8, "xota1.ctrl": 0.6591234567}).splitlines()
    assert lines == [".ic v(vdd)=1.8", ".ic v(xota1.ctrl)=0.6591234567"]


def test_noise_deck_splits_into_circuit_and_two_runs():
    circuit, clocked, held = noisebench.deck_parts("header.spice", "cells.spice")
    assert ".include header.spice" in circuit and ".include cells.spice" in circuit
    assert "xota1 " in circuit and ".control" not in circuit
    assert "write state.raw" in clocked and "@NOISE@" in held


def test_model_runs_the_ota1_deck_over_its_own_swings():
    decks = blocks.block_decks("header.spice", "cells.spice")
    swings = " ".join(f"{swing:g}" for swing in blocks.GAIN_SWINGS)
    assert f"set swings = ( {swings} )" in decks["ota1"]
