from pathlib import Path

import numpy as np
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


def counted(function):
    calls = []

    def miss(shift, step):
        calls.append(step)
        return function(shift)
    return miss, calls


def test_start_shift_finds_the_crossing_of_a_straight_miss():
    miss, calls = counted(lambda shift: 0.378 - 0.67 * shift)
    assert noisebench.start_shift(miss) == pytest.approx(0.378 / 0.67, abs=0.003)
    assert len(calls) <= 3


def test_start_shift_stops_once_a_run_lands_within_the_match():
    # a flatter slope than the typical one approaches the crossing from one side
    miss, calls = counted(lambda shift: 0.431 - 0.39 * shift)
    shift = noisebench.start_shift(miss)
    assert abs(0.431 - 0.39 * shift) <= noisebench.CM_MATCH
    assert len(calls) <= 4


def test_start_shift_copes_with_a_flat_start_and_a_latch_beyond():
    def held(shift):
        if shift > 0.9:
            return -0.6
        return 0.378 - 0.39 * shift if shift < 0.3 else 0.378 - 0.39 * 0.3 - 0.67 * (shift - 0.3)
    miss, calls = counted(held)
    root = 0.3 + (0.378 - 0.39 * 0.3) / 0.67
    assert noisebench.start_shift(miss) == pytest.approx(root, abs=0.003)
    # and from below, a start that left the common mode low
    miss, _ = counted(lambda shift: -0.2 - 0.67 * shift)
    assert noisebench.start_shift(miss) == pytest.approx(-0.2 / 0.67, abs=0.003)


def test_start_shift_closes_on_a_steep_crossing():
    # held common mode against the start's shift, noise ss_cold on the schematic, 2026-12-24
    shifts = [0, 0.564, 0.8025, 0.8164, 0.8274, 0.8359, 0.8381, 0.8428, 0.9023]
    misses = [0.378, 0.1595, 0.0668, 0.0610, 0.0538, 0.0208, 0.0039, -0.0441, -0.4147]
    miss, calls = counted(lambda shift: float(np.interp(shift, shifts, misses)) - max(0, shift - 0.9023))
    shift = noisebench.start_shift(miss)
    assert abs(np.interp(shift, shifts, misses)) <= noisebench.CM_MATCH
    assert 0.8381 < shift < 0.8428
    assert len(calls) <= noisebench.SEARCH_STEPS


def test_start_shift_fails_when_the_latch_comes_first():
    miss, _ = counted(lambda shift: 0.378 - 0.39 * shift if shift < 0.4 else -0.6)
    with pytest.raises(WaveError):
        noisebench.start_shift(miss)
    miss, _ = counted(lambda shift: 0.378)
    with pytest.raises(WaveError):
        noisebench.start_shift(miss)


def write_raw(path, vectors, points, complex_plot=False):
    header = ["Title: noise", "Plotname: Noise Spectral Density Curves",
              f"Flags: {'complex' if complex_plot else 'real'}",
              f"No. Variables: {len(vectors)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(vectors)]
    columns = np.column_stack([np.asarray(values, dtype="<f8") for values in vectors.values()])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + columns.astype("<f8").tobytes())


def spectra():
    frequency = np.array([1.0, 10.0, 100.0])
    return {
        "frequency": frequency,
        "inoise_spectrum": np.full(3, 2.0),
        "onoise_spectrum": np.full(3, 10.0),
        "onoise.m.xota1.xm1.msky130_fd_pr__nfet_01v8_lvt": np.full(3, 3.0),
        "onoise.m.xota1.xm1.msky130_fd_pr__nfet_01v8_lvt.id": np.full(3, 2.9),
        "onoise_r.xota1.xrzp.rbody": np.full(3, 4.0),
        "onoise_r.xota1.xrzp.rbody_thermal": np.full(3, 4.0),
        "onoise.m.xsc1.xs1.msky130_fd_pr__nfet_01v8": np.full(3, 8.0),
    }


def test_own_spectrum_sums_the_totals_of_ota1_devices_alone(tmp_path):
    write_raw(tmp_path / "noise.raw", spectra(), 3)
    frequency, input_density, output_density = noisebench.own_spectrum(noisebench.binary_raw(tmp_path / "noise.raw"))
    assert list(frequency) == [1.0, 10.0, 100.0]
    assert output_density == pytest.approx([5.0] * 3)
    # referred at the input through the whole circuit's gain of 5
    assert input_density == pytest.approx([1.0] * 3)


def test_own_spectrum_fails_without_ota1_shares_or_with_too_large_a_share():
    vectors = {name: values for name, values in spectra().items() if "xota1" not in name}
    with pytest.raises(WaveError):
        noisebench.own_spectrum(vectors)
    vectors = spectra()
    vectors["onoise_r.xota1.xrzp.rbody"] = np.full(3, 40.0)
    with pytest.raises(WaveError):
        noisebench.own_spectrum(vectors)
    vectors = spectra()
    del vectors["onoise_spectrum"]
    with pytest.raises(WaveError):
        noisebench.own_spectrum(vectors)


def test_binary_raw_refuses_a_short_garbled_or_complex_file(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, spectra(), 3)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(WaveError):
        noisebench.binary_raw(path)
    path.write_bytes(b"Title: noise\nNo. Points: 3\n")
    with pytest.raises(WaveError):
        noisebench.binary_raw(path)
    write_raw(path, spectra(), 3, complex_plot=True)
    with pytest.raises(WaveError):
        noisebench.binary_raw(path)
    with pytest.raises(WaveError):
        noisebench.binary_raw(tmp_path / "missing.raw")


def test_held_point_window():
    # a mismatch sample's offset, integrated over the clocked cycles, passes in either sign
    for difference in (0.0101, -0.0101, 0.09, -0.09):
        noisebench.check_point({"outcm": 0.9044, "outdiff": difference})
    # a latched or railed OTA1 fails, on either output quantity and in either direction
    for point in ({"outcm": 0.9, "outdiff": 0.2}, {"outcm": 0.9, "outdiff": -0.2},
                  {"outcm": 0.96, "outdiff": 0.0}, {"outcm": 0.84, "outdiff": 0.0},
                  {"outcm": 0.3, "outdiff": 1.2}):
        with pytest.raises(WaveError):
            noisebench.check_point(point)
    # a missing quantity fails too
    with pytest.raises(KeyError):
        noisebench.check_point({"outcm": 0.9})
