import numpy as np
import pytest

from nuthatch import loopcheck
from nuthatch.waves import WaveError


def series(length=48, **spikes):
    values = np.zeros(length)
    for index, value in spikes.items():
        values[int(index[1:])] = value
    return values


def test_recovery_is_the_step_after_the_last_one_outside():
    assert loopcheck.recovery_cycles(series(i4=0.01), series()) == 5
    assert loopcheck.recovery_cycles(series(), series()) == 0


@pytest.mark.parametrize("order", [0, 1])
def test_recovery_takes_the_later_integrator(order):
    pair = [series(i4=-0.01), series(i8=0.01)]
    if order:
        pair.reverse()
    assert loopcheck.recovery_cycles(*pair) == 9


def test_recovery_takes_out_a_constant_offset():
    assert loopcheck.recovery_cycles(series() + 0.004, series() - 0.004) == 0
    assert loopcheck.recovery_cycles(series(i2=0.014) + 0.004, series()) == 3


def test_recovery_limit_is_in_percent_of_full_scale():
    assert loopcheck.recovery_cycles(series(i5=0.006), series()) == 6
    assert loopcheck.recovery_cycles(series(i5=0.004), series()) == 0
    assert loopcheck.recovery_cycles(series(i5=0.003), series(), limit_pct=0.25) == 6


def test_a_series_that_ends_outside_gives_its_length():
    values = series(i20=0.01)
    values[40:] = 0.01
    values[47] = 0.0
    assert loopcheck.recovery_cycles(values, series()) == 47


@pytest.mark.parametrize("first, second", [
    (series(length=10), series(length=10)),
    (series(), series(length=40)),
    (series(i3=np.nan), series()),
])
def test_recovery_refuses_bad_series(first, second):
    with pytest.raises(WaveError):
        loopcheck.recovery_cycles(first, second)
