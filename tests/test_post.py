import shutil
from pathlib import Path

import numpy as np
import pytest

from nuthatch import post
import idealloop

CASES = Path(__file__).parent / "cases"
PERIOD = 2e-6


def write_table(folder, segments, vdd=1.8, unit3=1.0, flips=None, disturb=None):
    """A per-cycle table as the decks write it, from the ideal loop. Each segment is a reset cycle and count active ones.

    A segment's level is one input for all its cycles, or a list of count inputs. flips maps a
    cycle to the share of it (0.45 or 0.75) at which the bit read is inverted, and disturb maps
    a cycle to an error added to u1 as read in that cycle.
    """
    rows = []
    cycle = 0
    for level, count in segments:
        inputs = np.broadcast_to(np.asarray(level, dtype=float), (count,))
        u1, u2, bits = idealloop.run(inputs, unit3=unit3)
        u1 = u1.copy()
        for index in range(count):
            u1[index] += (disturb or {}).get(cycle + 1 + index, 0.0)
        states = [(0.0, 0.0, 1, inputs[0])] + [(u1[index], u2[index], bits[index], inputs[index]) for index in range(count)]
        held = 1
        for first, second, bit, level in states:
            # a cycle's decision comes at its middle, so its first half still holds the last bit
            for share in (0.1, 0.45, 0.75, 0.95):
                level_now = held if share < 0.5 else bit
                if flips and cycle in flips and share == flips[cycle]:
                    level_now = -level_now
                rows.append(((cycle + share) * PERIOD, vdd if level_now > 0 else 0.0,
                             0.9 + 0.4 * first, 0.9 - 0.4 * first, 0.9 + 0.4 * second, 0.9 - 0.4 * second,
                             0.9 + 0.4 * level, 0.9 - 0.4 * level))
            held = bit
            cycle += 1
    path = Path(folder) / "samples.txt"
    with path.open("w") as out:
        out.write("time bit u1p u1n u2p u2n inp inn\n")
        for row in rows:
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.strip().splitlines())}


def test_dcmean_on_an_ideal_loop(tmp_path, capsys):
    write_table(tmp_path, [(0.5, 161)])
    assert post.main(["dcmean", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["mean_error"] < 0.02
    assert found["step_error_pct"] < 1e-3
    assert found["wrong_decisions"] == 0


def clear_cycles(level, count):
    """Active cycles (1-based, as the table counts them) whose u2 is well beyond the offset budget."""
    _, u2, _ = idealloop.run(np.full(count, level))
    return [index + 1 for index in range(40, count - 1) if abs(0.8 * u2[index]) > 0.05]


@pytest.mark.parametrize("share", [0.75, 0.45])
def test_dcmean_counts_a_wrong_decision(tmp_path, capsys, share):
    # 0.75 inverts the bit as decided; 0.45 of the next cycle inverts it as held until the next decision
    cycle = clear_cycles(0.5, 161)[0]
    write_table(tmp_path, [(0.5, 161)], flips={cycle + (share < 0.5): share})
    assert post.main(["dcmean", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    assert figures(capsys.readouterr().out)["wrong_decisions"] == 1


def test_dcmean_counts_every_wrong_decision(tmp_path, capsys):
    cycles = clear_cycles(0.5, 161)[:3]
    write_table(tmp_path, [(0.5, 161)], flips={cycle: 0.75 for cycle in cycles})
    assert post.main(["dcmean", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    assert figures(capsys.readouterr().out)["wrong_decisions"] == 3


def test_dcmean_sees_a_dead_unit_three(tmp_path, capsys):
    write_table(tmp_path, [(0.5, 161)], unit3=0.0)
    assert post.main(["dcmean", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["mean_error"] < 0.04
    assert found["step2_error_pct"] > 2.0


def test_missing_table_fails(tmp_path):
    assert post.main(["dcmean", "--dir", str(tmp_path), "--vdd", "1.8"]) == 1


def test_garbled_table_fails(tmp_path):
    shutil.copy(CASES / "garbled_samples.txt", tmp_path / "samples.txt")
    assert post.main(["dcmean", "--dir", str(tmp_path), "--vdd", "1.8"]) == 1


def test_short_table_fails(tmp_path):
    write_table(tmp_path, [(0.5, 40)])
    assert post.main(["dcmean", "--dir", str(tmp_path), "--vdd", "1.8"]) == 1


def test_missing_supply_fails(tmp_path, monkeypatch):
    write_table(tmp_path, [(0.5, 161)])
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.main(["dcmean", "--dir", str(tmp_path)]) == 1


def test_power_counts_decisions(tmp_path, capsys):
    cycle = clear_cycles(0.25, 64)[0]
    write_table(tmp_path, [(0.25, 64)])
    assert post.main(["power", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    assert figures(capsys.readouterr().out)["wrong_decisions"] == 0
    write_table(tmp_path, [(0.25, 64)], flips={cycle: 0.75})
    assert post.main(["power", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    assert figures(capsys.readouterr().out)["wrong_decisions"] == 1


def test_power_prints_the_loop_step_figures(tmp_path, capsys):
    write_table(tmp_path, [(0.25, 64)])
    assert post.main(["power", "--settle", "16", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    assert figures(capsys.readouterr().out)["step_error_pct"] < 1e-3
    write_table(tmp_path, [(0.25, 64)], unit3=0.0)
    assert post.main(["power", "--settle", "16", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    assert figures(capsys.readouterr().out)["step2_error_pct"] > 2.0


def test_power_needs_its_table(tmp_path):
    assert post.main(["power", "--dir", str(tmp_path), "--vdd", "1.8"]) == 1


def test_spectrum_plot_of_a_table(tmp_path):
    from nuthatch import plot
    write_table(tmp_path, [(0.5, 161)])
    image = tmp_path / "spectrum.png"
    assert plot.main(["spectrum", str(tmp_path / "samples.txt"), str(image), "ideal loop", "1.8", "128"]) == 0
    assert image.stat().st_size > 1000
    assert plot.main(["spectrum", str(tmp_path / "missing.txt"), str(image), "x", "1.8", "128"]) == 1


def test_startup_prints_the_loop_step_figures(tmp_path, capsys):
    # the ideal loop from a cleared state stands for the modulator after its supply ramp
    write_table(tmp_path, [(0.0, 70)])
    assert post.main(["startup", "--dir", str(tmp_path), "--vdd", "1.8", "--first", "1"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["step_error_pct"] < 1e-3
    assert found["wrong_decisions"] == 0


def test_startup_sees_a_dead_unit_three(tmp_path, capsys):
    write_table(tmp_path, [(0.0, 70)], unit3=0.0)
    assert post.main(["startup", "--dir", str(tmp_path), "--vdd", "1.8", "--first", "1"]) == 0
    assert figures(capsys.readouterr().out)["step2_error_pct"] > 2.0


OVERLOAD = [1.5] * 16 + [0.5] * 41


def test_overload_of_an_ideal_loop_recovers_at_once(tmp_path, capsys):
    write_table(tmp_path, [(OVERLOAD, 57)])
    assert post.main(["overload", "--count", "40", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["recovery_cycles"] == 0
    assert found["wrong_decisions"] == 0
    assert found["u1_peak_fs"] > 1.0


@pytest.mark.parametrize("cycle, expected", [(17, 1), (25, 9), (40, 24)])
def test_overload_recovery_counts_to_the_last_step_off(tmp_path, capsys, cycle, expected):
    # u1 read 2 % high in one cycle puts the steps into and out of that reading off, and the
    # later of the two is the step of that cycle
    write_table(tmp_path, [(OVERLOAD, 57)], disturb={cycle: 0.02})
    assert post.main(["overload", "--count", "40", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    assert figures(capsys.readouterr().out)["recovery_cycles"] == expected


def test_overload_counts_wrong_decisions_after_the_overload_only(tmp_path, capsys):
    _, u2, _ = idealloop.run(np.array(OVERLOAD))
    during = next(index + 1 for index in range(2, 15) if abs(0.8 * u2[index]) > 0.05)
    after = next(index + 1 for index in range(20, 50) if abs(0.8 * u2[index]) > 0.05)
    write_table(tmp_path, [(OVERLOAD, 57)], flips={during: 0.75})
    assert post.main(["overload", "--count", "40", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    assert figures(capsys.readouterr().out)["wrong_decisions"] == 0
    write_table(tmp_path, [(OVERLOAD, 57)], flips={after: 0.75})
    assert post.main(["overload", "--count", "40", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    assert figures(capsys.readouterr().out)["wrong_decisions"] == 1


def test_overload_needs_the_whole_run(tmp_path):
    write_table(tmp_path, [(OVERLOAD[:40], 40)])
    assert post.main(["overload", "--count", "40", "--dir", str(tmp_path), "--vdd", "1.8"]) == 1


def test_tone_prints_the_band_it_used(tmp_path, capsys):
    # 2048 cycles at 500 kHz: 300 Hz is nearest bin 1.2, so bin 2, and 3.4 kHz bin 13.9, so bin 14
    count, tone_bin, settle = 2048, 5, 8
    cycles = np.arange(settle + count + 1)
    level = 0.7 * np.sin(2 * np.pi * tone_bin * (cycles - settle - 1) / count)
    write_table(tmp_path, [(level, settle + count + 1)])
    assert post.main(["tone", "--dir", str(tmp_path), "--vdd", "1.8", "--settle", str(settle),
                      "--count", str(count), "--tone-bin", str(tone_bin)]) == 0
    found = figures(capsys.readouterr().out)
    assert (found["band_low_bin"], found["band_high_bin"]) == (2, 14)
    assert found["band_low_hz"] == pytest.approx(488.3, abs=0.1)
    assert found["band_high_hz"] == pytest.approx(3417.97, abs=0.1)
    assert found["signal_dbfs"] == pytest.approx(20 * np.log10(0.7), abs=0.3)
    assert found["sndr_db"] > 50
    assert found["wrong_decisions"] == 0
