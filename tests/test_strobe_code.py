# Strobe code choice tests

import numpy
import pytest

from newel.lane import dqs_code, first_rise
from newel.spice import SimulationError


def test_code_centres_the_strobe_nearest_mid_range():
    print("strobe code: 10 ps a code, 1270 ps of range")
    delays = [400.0 + 10.0 * code for code in range(128)]
    # Skew 35 ps: 215, 715 or 1215 ps may be added; 715 is nearest 635
    code, target = dqs_code(delays, 35.0)
    assert target == pytest.approx(715.0)
    assert code == 72 or code == 71


def test_skew_past_half_a_ui_wraps():
    delays = [400.0 + 10.0 * code for code in range(128)]
    code, target = dqs_code(delays, 380.0)
    # 250 - 380 wraps to 370, so 370 or 870 fit in 1270 and 870 lies nearer 635
    assert target == pytest.approx(870.0)
    assert abs(delays[code] - delays[0] - target) <= 5.0


def test_uneven_table_takes_the_nearest_code_in_either_order():
    print("strobe code: the nearest delay wins whichever side it lies")
    delays = [0.0] * 128
    for code in range(1, 128):
        delays[code] = delays[code - 1] + (6.0 if code % 2 else 14.0)
    code, target = dqs_code(delays, 0.0)
    best = min(range(128), key=lambda index: abs(delays[index] - target))
    assert code == best
    reversed_steps = [0.0] * 128
    for index in range(1, 128):
        reversed_steps[index] = reversed_steps[index - 1] + (14.0 if index % 2 else 6.0)
    code, target = dqs_code(reversed_steps, 0.0)
    assert code == min(range(128), key=lambda index: abs(reversed_steps[index] - target))


def test_short_line_fails():
    with pytest.raises(ValueError):
        dqs_code([0.0, 50.0, 100.0], 0.0)


def test_first_rise_after_a_time():
    time = numpy.linspace(0.0, 4e-9, 401)
    volts = (numpy.sin(2 * numpy.pi * 1e9 * time) > 0) * 1.0
    volts = numpy.convolve(volts, numpy.ones(5) / 5, mode="same")
    assert first_rise(time, volts, 0.5, 0.5e-9) == pytest.approx(1.0e-9, abs=30e-12)
    with pytest.raises(SimulationError):
        first_rise(time, volts, 2.0, 0.0)
