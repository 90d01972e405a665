# Energy integration tests

import numpy
import pytest

from newel.energy import EnergyError, energy_j, energy_per_bit_pj
from tests.helpers import read_case


def supply():
    time, columns, _ = read_case("supply_current.pwl")
    return time, columns[:, 0]


def test_constant_current():
    print("energy: 10 mA at 1.8 V for 10 ns")
    time, current = supply()
    assert energy_j(time, 1.8, current, 0.0, 10e-9) == pytest.approx(180e-12, rel=1e-6)


def test_triangle_and_window_cut_inside_a_segment():
    print("energy: a 20 mA triangle, and a window that cuts a segment")
    time, current = supply()
    assert energy_j(time, 1.8, current, 10e-9, 12e-9) == pytest.approx(36e-12, rel=1e-4)
    assert energy_j(time, 1.8, current, 10.5e-9, 11e-9) == pytest.approx(1.8 * 0.5 * (0.010 + 0.020) / 2 * 1e-9,
                                                                           rel=1e-4)


def test_per_bit_with_a_shared_supply():
    print("energy: per bit, with one supply shared by eight lanes")
    time, current = supply()
    own = (time, 1.8, current, 1.0)
    shared = (time, 1.8, current, 1 / 8)
    assert energy_per_bit_pj([own], 0.0, 14e-9, 28) == pytest.approx(216 / 28, rel=1e-4)
    assert energy_per_bit_pj([own, shared], 0.0, 14e-9, 28) == pytest.approx(216 * 9 / 8 / 28, rel=1e-4)


def test_sign_follows_the_delivered_current():
    print("energy: a supply that takes current back counts negative")
    time, current = supply()
    assert energy_j(time, 1.8, -current, 0.0, 14e-9) == pytest.approx(-216e-12, rel=1e-4)


def test_garbled_inputs_fail():
    time, current = supply()
    broken = current.copy()
    broken[2] = numpy.inf
    with pytest.raises(EnergyError):
        energy_j(time, 1.8, broken, 0.0, 10e-9)
    with pytest.raises(EnergyError):
        energy_j(time, 1.8, current[:-1], 0.0, 10e-9)
    with pytest.raises(EnergyError):
        energy_j(time, 1.8, current, 0.0, 20e-9)
    with pytest.raises(EnergyError):
        energy_per_bit_pj([(time, 1.8, current, 0.0)], 0.0, 10e-9, 20)
    with pytest.raises(EnergyError):
        energy_per_bit_pj([], 0.0, 10e-9, 20)
    with pytest.raises(EnergyError):
        energy_per_bit_pj([(time, 1.8, current, 1.0)], 0.0, 10e-9, 0)
