import math

import numpy as np
import pytest

from nuthatch import noise
from nuthatch.waves import WaveError


def test_band_share_of_the_voice_band():
    assert noise.band_share() == pytest.approx(3100 / 250e3)


def test_shaped_share_matches_numeric_integral():
    frequency = np.linspace(300, 3400, 200001)
    numeric = noise.trapezoid(4 * np.sin(np.pi * frequency / 500e3) ** 2, frequency) / 250e3
    assert noise.shaped_share() == pytest.approx(numeric, rel=1e-6)
    assert noise.shaped_share() < 1e-3 * noise.band_share()


def test_first_stage_ktc_of_one_picofarad_at_300_kelvin():
    # 4 kT/C = 1.657e-8 V^2, times 3100/250000 gives 14.33 uV
    assert noise.uvrms(noise.ktc_first(300 - 273.15, 1e-12)) == pytest.approx(14.33, abs=0.02)


def test_first_stage_ktc_catches_a_factor_of_two_in_capacitance():
    one = noise.uvrms(noise.ktc_first(27, 1e-12))
    half = noise.uvrms(noise.ktc_first(27, 0.5e-12))
    assert half / one == pytest.approx(math.sqrt(2), rel=1e-9)


def test_second_stage_is_shaped_and_divided_by_a1():
    cs2, cdac = 216e-15, 162e-15
    power = noise.ktc_second(27, cs2, cdac)
    expected = 4 * noise.BOLTZMANN * 300.15 * (1 / cs2 + cdac / cs2 ** 2) * noise.shaped_share() * 16
    assert power == pytest.approx(expected, rel=1e-12)
    # 1.342e-7 V^2 at u1, times a shaped share of 8.27e-6 and 16, is 4.2 uV
    assert noise.uvrms(power) == pytest.approx(4.2, abs=0.1)
    assert noise.ktc_second(27, cs2, cdac, a1=0.5) == pytest.approx(power / 4)


def test_flat_input_noise_integrates_over_the_band():
    frequency = np.logspace(0, 8, 801)
    density = np.full_like(frequency, 10e-9)
    assert noise.uvrms(noise.ota_inband(frequency, density)) == pytest.approx(10e-3 * math.sqrt(3100), rel=1e-6)


def test_flicker_noise_integrates_to_its_logarithm():
    frequency = np.logspace(0, 8, 8001)
    density = 1e-6 / np.sqrt(frequency)
    assert noise.ota_inband(frequency, density) == pytest.approx(1e-12 * math.log(3400 / 300), rel=1e-3)


def test_sampled_white_noise_of_a_single_pole():
    # white 10 nV/rtHz through a 1 MHz pole: noise bandwidth pi/2 MHz, then the band share
    frequency = np.logspace(0, 11, 4001)
    density = 10e-9 / np.sqrt(1 + (frequency / 1e6) ** 2)
    expected = (10e-9) ** 2 * math.pi / 2 * 1e6 * 3100 / 250e3
    assert noise.ota_sampled_white(frequency, density) == pytest.approx(expected, rel=0.01)


def test_sampled_white_noise_that_never_rolls_off_fails():
    frequency = np.logspace(0, 8, 101)
    with pytest.raises(WaveError):
        noise.ota_sampled_white(frequency, np.full_like(frequency, 10e-9))


def test_spectrum_short_of_the_band_fails():
    frequency = np.logspace(3, 8, 101)
    with pytest.raises(WaveError):
        noise.ota_inband(frequency, np.full_like(frequency, 1e-9))


@pytest.mark.parametrize("density", [[1e-9, float("nan"), 1e-9], [1e-9, -1e-9, 1e-9]])
def test_garbled_spectrum_fails(density):
    with pytest.raises(WaveError):
        noise.ota_inband([100.0, 1e3, 1e4], density)


def test_total_adds_powers():
    assert noise.total_uvrms(9e-12, 16e-12) == pytest.approx(5.0)
    with pytest.raises(WaveError):
        noise.total_uvrms(1e-12, float("nan"))


NETLIST = """
.subckt sc1 a b c
xcsp1 a b sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcsn1 a c sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcip1 a c sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xm1 a b c c sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt sc2 a b
xcdp1 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
"""


def test_capacitor_sizes_by_prefix():
    assert noise.mim_sizes(NETLIST, "sc1", "xcs") == [(22.0, 22.0), (22.0, 22.0)]
    assert noise.mim_sizes(NETLIST, "sc2", "xcd") == [(5.0, 5.0)]


def test_missing_capacitors_or_cell_fail():
    with pytest.raises(WaveError):
        noise.mim_sizes(NETLIST, "sc2", "xcs")
    with pytest.raises(WaveError):
        noise.mim_sizes(NETLIST, "ota1", "xcs")


def test_printed_values_missing_or_nan_fail():
    log = "c0 = 1.02e-12\nc1 = nan\n"
    assert noise.printed_values(log, ["c0"]) == {"c0": 1.02e-12}
    with pytest.raises(WaveError):
        noise.printed_values(log, ["c1"])
    with pytest.raises(WaveError):
        noise.printed_values(log, ["c2"])
