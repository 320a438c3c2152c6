import math

import pytest

from nuthatch import blocks, model
from nuthatch.waves import WaveError

FULL_SCALE = 0.8


def ota1_run(monkeypatch, gains, levels=None, crossover_mhz=3.2, tail_ua=12.0, swings=blocks.GAIN_SWINGS):
    """Stand in for the ota1 run's figures, gains at the given single-ended output levels."""
    levels = swings if levels is None else levels
    points = [(swing, level, gain, 0.16, tail_ua * 1e-6) for swing, level, gain in zip(swings, levels, gains)]
    figures = {"points": points, "crossover2_mhz": crossover_mhz, "tail_ua": tail_ua}
    monkeypatch.setattr(blocks.heldloop, "ota1_figures", lambda log, swings: figures)


def test_ota1_curve_and_time_constant(monkeypatch):
    ota1_run(monkeypatch, [80.0] * len(blocks.GAIN_SWINGS))
    found = blocks.ota1_figures("")
    assert found["curve"][0] == (pytest.approx(-1.5), 80.0)
    assert found["curve"][-1] == (pytest.approx(1.5), 80.0)
    assert found["tau1"] == pytest.approx(1 / (2 * math.pi * 3.2e6))
    assert found["tail_a"] == pytest.approx(12e-6)
    # nothing below the clip level, so the model clips at the curve's end
    assert found["swing1"] == pytest.approx(1.5)


def test_ota1_curve_follows_the_output_level_reached(monkeypatch):
    levels = [swing * 1.01 for swing in blocks.GAIN_SWINGS]
    ota1_run(monkeypatch, [80.0] * len(blocks.GAIN_SWINGS), levels=levels)
    assert blocks.ota1_figures("")["curve"][-1][0] == pytest.approx(1.515)


def test_ota1_clips_at_the_nearer_collapse_in_both_orders(monkeypatch):
    # gain below 30 dB from +0.5 V single-ended (u1 = 1.25) on one side only
    high = [80.0] * 11 + [20.0, 10.0]
    ota1_run(monkeypatch, high)
    assert blocks.ota1_figures("")["swing1"] == pytest.approx(1.25)
    ota1_run(monkeypatch, list(reversed(high)))
    assert blocks.ota1_figures("")["swing1"] == pytest.approx(1.25)
    ota1_run(monkeypatch, [10.0, 20.0, 25.0] + [80.0] * 8 + [20.0, 10.0])
    assert blocks.ota1_figures("")["swing1"] == pytest.approx(1.0)


def test_ota1_missing_or_garbled_run_fails():
    with pytest.raises(WaveError):
        blocks.ota1_figures("")
    with pytest.raises(WaveError):
        blocks.ota1_figures("clocked ota1 0.899 0.899\nheld window phase2 1e-6 2e-6 3e-6\nheld table\nheld table end\n")


def unit_log(units12=0.125, even12=0.001, unit3=0.0625, imbalance=(-0.04, -0.001, 0.002, 0.042), a2=0.25, drop=None):
    """plus_/minus_ lines of unitcharge for known weights, in volts of u2."""
    runs = []
    for value in imbalance:
        # u2 steps by -(units12 v + even12) - unit3 (e + |e| imbalance), v = e = +1 then -1
        plus = -(units12 + even12) - unit3 * (1 + value)
        minus = (units12 - even12) - unit3 * (-1 + value)
        runs.append((plus, minus, 0.0))
    runs.append((-(units12 + even12), units12 - even12, 0.0))
    moved = 0.25
    runs.append((-(units12 + even12) + a2 * moved, units12 - even12 + a2 * moved, moved))
    lines = []
    for run, (plus, minus, u1) in enumerate(runs):
        lines += [f"plus_{run} = {plus * FULL_SCALE}", f"minus_{run} = {minus * FULL_SCALE}", f"u1_{run} = {u1 * FULL_SCALE}"]
    return "\n".join(line for line in lines if not (drop and line.startswith(drop))) + "\n"


def test_unit_charges_give_the_weights_back():
    found = blocks.unit_figures(unit_log())
    assert found["units12"] == pytest.approx(0.125)
    assert found["even12"] == pytest.approx(0.001)
    assert found["unit3"] == pytest.approx(0.0625)
    assert found["a2"] == pytest.approx(0.25)
    assert found["imbalance"] == {-15.5: pytest.approx(-0.04), -0.5: pytest.approx(-0.001), 0.5: pytest.approx(0.002),
                                  15.5: pytest.approx(0.042)}


def test_unit_charges_of_the_wrong_sign_fail():
    with pytest.raises(WaveError):
        blocks.unit_figures(unit_log(units12=-0.125))
    with pytest.raises(WaveError):
        blocks.unit_figures(unit_log(unit3=-0.0625))


def test_unit_charges_missing_a_line_fail():
    with pytest.raises(WaveError):
        blocks.unit_figures(unit_log(drop="minus_3"))
    with pytest.raises(WaveError):
        blocks.unit_figures(unit_log().replace("u1_5 = 0.2", "u1_5 = 0.01"))


def test_imbalance_is_linear_in_the_level_on_each_side():
    table = blocks.imbalance_by_word({-15.5: -0.04, -0.5: -0.001, 0.5: 0.002, 15.5: 0.047})
    assert table[0] == pytest.approx(0.002)
    assert table[15] == pytest.approx(0.047)
    assert table[16] == pytest.approx(-0.001)
    assert table[31] == pytest.approx(-0.04)
    # level +8.5 is word 8, halfway between +0.5 and +15.5 in steps of 1/15
    assert table[8] == pytest.approx(0.002 + 0.045 * 8 / 15)
    assert table[24] == pytest.approx(-0.001 - 0.039 * 8 / 15)


def test_comparator_and_ota2_figures():
    found = blocks.comparator_figures("hysteresis_mv = 2.0\noffset_mv = -4.0\n")
    assert found["offset"] == pytest.approx(-0.005)
    assert found["hysteresis"] == pytest.approx(0.0025)
    assert blocks.ota2_figures("gain_db = 60\n")["gain2"] == pytest.approx(1000.0)
    with pytest.raises(WaveError):
        blocks.comparator_figures("offset_mv = 1\n")
    with pytest.raises(WaveError):
        blocks.ota2_figures("gain_db = nan\n")


def test_deck_replacements_must_each_occur_once(tmp_path):
    with pytest.raises(WaveError):
        blocks.deck("benches/ota2.sp", "header.spice", "cells.spice", replace=[("no such text", "x")])
    text = blocks.deck("benches/comparator.sp", "header.spice", "cells.spice", until='echo "offset_abs_mv')
    assert text.rstrip().endswith(".end")
    assert "hold_flips" not in text


def test_parameter_file_refuses_a_value_that_is_not_a_number(tmp_path):
    block = model.ideal_block(a2=float("nan"))
    with pytest.raises(WaveError):
        blocks.write_params(tmp_path / "params.txt", block)
    path = blocks.write_params(tmp_path / "params.txt", model.ideal_block(a2=0.2489), extra_imbalance=0.02)
    lines = path.read_text().splitlines()
    assert lines[0].split() == ["a1", "2.500000000000e-01"]
    assert lines[1].split() == ["a2", "2.489000000000e-01"]
    assert lines[-1].split()[0] == "imbalance_31" and float(lines[-1].split()[1]) == pytest.approx(0.02)


@pytest.mark.parametrize("name", blocks.FIGURES)
def test_parameter_file_refuses_a_missing_figure(tmp_path, name):
    block = model.ideal_block()
    del block["figures"][name]
    with pytest.raises(WaveError, match=name):
        blocks.write_params(tmp_path / "params.txt", block)


def test_parameter_file_refuses_an_unknown_figure_a_short_curve_or_table(tmp_path):
    block = model.ideal_block()
    block["figures"]["a3"] = 0.25
    with pytest.raises(WaveError, match="a3"):
        blocks.write_params(tmp_path / "params.txt", block)
    with pytest.raises(WaveError):
        blocks.write_params(tmp_path / "params.txt", model.ideal_block(curve=[(0.0, 80.0)]))
    block = model.ideal_block()
    block["imbalance"] = block["imbalance"][:31]
    with pytest.raises(WaveError):
        blocks.write_params(tmp_path / "params.txt", block)


def test_transfer_time_from_the_clock_generator():
    log = "p2d_rise_ns = 1060.27\np2_fall_ns = 2000.32\np2_rise_ns = 1046.8\n"
    assert blocks.transfer_time(log) == pytest.approx(940.05e-9)
    # the phases the other way round, or a line missing, give no transfer
    with pytest.raises(WaveError):
        blocks.transfer_time("p2d_rise_ns = 2000.32\np2_fall_ns = 1060.27\n")
    with pytest.raises(WaveError):
        blocks.transfer_time("p2_fall_ns = 2000.32\n")


def test_summing_load_over_ci2():
    # Cs2 and three units, 7 Cu, with 2 Cu more of trim bank, switches and wire, on Ci2 of 16 Cu
    assert blocks.summing_load("sum_ff = 1375\nci2_ff = 880\n", 0.25) == pytest.approx(9 / 16)
    with pytest.raises(WaveError):
        blocks.summing_load("sum_ff = 880\nci2_ff = 1375\n", 0.25)
    with pytest.raises(WaveError):
        blocks.summing_load("sum_ff = 1000\nci2_ff = 880\n", 0.25)
    with pytest.raises(WaveError):
        blocks.summing_load("sum_ff = 1375\n", 0.25)


def test_unit3_weight_either_side_of_a1_a2():
    assert blocks.unit3_weight_pct({"a1": 0.25, "a2": 0.248973, "unit3": 0.061472}) == pytest.approx(1.2384, abs=1e-3)
    assert blocks.unit3_weight_pct({"a1": 0.25, "a2": 0.25, "unit3": 0.0625 * 1.004}) == pytest.approx(0.4)
    assert blocks.unit3_weight_pct({"a1": 0.25, "a2": 0.25, "unit3": 0.0625 * 0.996}) == pytest.approx(0.4)


def test_block_decks_hold_their_cuts():
    decks = blocks.block_decks("header.spice", "cells.spice")
    assert set(decks) == {"ota1", "ota2", "comparator", "unitcharge", "clockgen", "sumload"}
    assert "xsc2" not in decks["ota2"] and "xcompare" not in decks["ota2"] and "xgain" in decks["ota2"]
    assert "while $step < 6" in decks["comparator"]
    assert "tran 2n 6.2u 0 2n" in decks["clockgen"] and "p2d_rise_ns" in decks["clockgen"]
    for text in decks.values():
        assert text.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
