# Strobe delay and sampling offset tests

import numpy
import pytest

from newel.bits import prbs7
from newel.lane import TimingError, sampling_offset, strobe_delay, transmit_skew

VDD = 1.8
NS = 1e-9
PS = 1e-12
TIME = numpy.arange(0.0, 40 * NS, 5 * PS)


def square(first_rise_s, high_s, low=0.0, high=VDD, period_s=1 * NS, edge_s=40 * PS, extra=()):
    """A clock of rising edges at first_rise_s + k periods, its crossings at the edge centres."""
    points = [(0.0, low)]
    moment = first_rise_s
    while moment + period_s < TIME[-1]:
        for centre, before, after in ((moment, low, high), (moment + high_s, high, low)):
            points += [(centre - edge_s / 2, before), (centre + edge_s / 2, after)]
        moment += period_s
    for centre, width in extra:
        points += [(centre - edge_s / 2, low), (centre, high), (centre + width, high), (centre + width + edge_s / 2, low)]
    points.sort()
    times, values = zip(*points)
    return numpy.interp(TIME, times, values)


def pads(first_rise_s=0.3 * NS):
    return square(first_rise_s, 500 * PS, low=-0.5, high=0.5)


def test_known_delay_with_a_short_duty_clock():
    print("strobe delay: 100 ps receiver and 1150 ps to clk0 give 1250 ps")
    result = strobe_delay(TIME, pads(), square(0.4 * NS, 500 * PS), square(1.55 * NS, 400 * PS), VDD, 10 * NS, 30 * NS)
    assert result["mean_s"] == pytest.approx(1250 * PS, abs=1 * PS)
    assert result["spread_s"] < 1 * PS
    assert result["edges"] >= 19


def test_delay_beyond_two_periods_is_counted_whole():
    result = strobe_delay(TIME, pads(), square(0.4 * NS, 500 * PS), square(2.75 * NS, 400 * PS), VDD, 10 * NS, 30 * NS)
    assert result["mean_s"] == pytest.approx(2450 * PS, abs=1 * PS)


def test_delay_below_a_period():
    result = strobe_delay(TIME, pads(), square(0.4 * NS, 500 * PS), square(0.85 * NS, 400 * PS), VDD, 10 * NS, 30 * NS)
    assert result["mean_s"] == pytest.approx(550 * PS, abs=1 * PS)


def test_runt_on_the_clock_fails():
    clock = square(1.55 * NS, 400 * PS, extra=[(6.2 * NS, 60 * PS)])
    with pytest.raises(TimingError):
        strobe_delay(TIME, pads(), square(0.4 * NS, 500 * PS), clock, VDD, 10 * NS, 30 * NS)


def test_clock_edge_before_its_strobe_fails():
    # A clock that starts a period early cannot be paired with the receiver's edges
    with pytest.raises(TimingError):
        strobe_delay(TIME, pads(), square(1.4 * NS, 500 * PS), square(0.55 * NS, 400 * PS), VDD, 10 * NS, 30 * NS)


def test_garbled_traces_fail():
    clock = square(1.55 * NS, 400 * PS)
    broken = clock.copy()
    broken[100] = numpy.nan
    with pytest.raises(TimingError):
        strobe_delay(TIME, pads(), square(0.4 * NS, 500 * PS), broken, VDD, 10 * NS, 30 * NS)
    with pytest.raises(TimingError):
        strobe_delay(TIME, pads(), square(0.4 * NS, 500 * PS), clock[:-5], VDD, 10 * NS, 30 * NS)
    with pytest.raises(TimingError):
        strobe_delay(TIME, pads(), numpy.zeros_like(TIME), clock, VDD, 10 * NS, 30 * NS)


def data_difference(boundary_phase_s=200 * PS, jitter_s=0.0):
    """PRBS7 data at 2 Gb/s, 200 mV either side of Vref, bit edges at the boundary phase."""
    bits = prbs7(80)
    points = [(0.0, -0.2)]
    level = -0.2
    for index, bit in enumerate(bits):
        target = 0.2 if bit else -0.2
        if target != level:
            centre = boundary_phase_s + index * 500 * PS + (jitter_s if index % 2 else -jitter_s)
            points += [(centre - 30 * PS, level), (centre + 30 * PS, target)]
            level = target
    times, values = zip(*points)
    return numpy.interp(TIME, times, values)


def test_sampling_offset_late_and_early():
    print("sampling offset: eye centre at 450 ps of each UI, clocks at 480 ps and 420 ps")
    difference = data_difference(jitter_s=10 * PS)
    late = sampling_offset(TIME, difference, square(0.48 * NS, 400 * PS), square(0.98 * NS, 400 * PS),
                           VDD, 5 * NS, 35 * NS)
    assert late["mean_s"] == pytest.approx(30 * PS, abs=1 * PS)
    early = sampling_offset(TIME, difference, square(0.42 * NS, 400 * PS), square(0.92 * NS, 400 * PS),
                            VDD, 5 * NS, 35 * NS)
    assert early["mean_s"] == pytest.approx(-30 * PS, abs=1 * PS)


def test_sampling_offset_uses_both_clocks_in_either_order():
    difference = data_difference()
    result = sampling_offset(TIME, difference, square(0.48 * NS, 400 * PS), square(0.99 * NS, 400 * PS),
                             VDD, 5 * NS, 35 * NS)
    assert result["rise_s"] == pytest.approx(30 * PS, abs=1 * PS)
    assert result["fall_s"] == pytest.approx(40 * PS, abs=1 * PS)
    assert result["mean_s"] == pytest.approx(35 * PS, abs=1 * PS)
    swapped = sampling_offset(TIME, difference, square(0.99 * NS, 400 * PS), square(0.48 * NS, 400 * PS),
                              VDD, 5 * NS, 35 * NS)
    assert swapped["rise_s"] == pytest.approx(40 * PS, abs=1 * PS)
    assert swapped["mean_s"] == pytest.approx(35 * PS, abs=1 * PS)


def test_sampling_offset_wraps_across_the_ui():
    # The eye centre lies at 450 ps of the UI, so clocks at 20 ps of the next UI are 70 ps late
    result = sampling_offset(TIME, data_difference(), square(1.02 * NS, 400 * PS), square(1.52 * NS, 400 * PS),
                             VDD, 5 * NS, 35 * NS)
    assert result["mean_s"] == pytest.approx(70 * PS, abs=1 * PS)


def test_sampling_offset_without_data_fails():
    with pytest.raises(TimingError):
        sampling_offset(TIME, numpy.full_like(TIME, 0.2), square(0.48 * NS, 400 * PS), square(0.98 * NS, 400 * PS),
                        VDD, 5 * NS, 35 * NS)
    with pytest.raises(TimingError):
        sampling_offset(TIME, data_difference(), numpy.zeros_like(TIME), square(0.98 * NS, 400 * PS),
                        VDD, 5 * NS, 35 * NS)


def test_transmit_skew_sign_and_size():
    print("transmit skew: DQS_t 22 ps after DQ, then 15 ps before it")
    data = data_difference() + 1.0
    strobe_late = square(0.222 * NS, 500 * PS, low=0.8, high=1.2, period_s=1 * NS)
    assert transmit_skew(TIME, data, strobe_late, 5 * NS, 35 * NS) == pytest.approx(22 * PS, abs=1 * PS)
    strobe_early = square(0.185 * NS, 500 * PS, low=0.8, high=1.2, period_s=1 * NS)
    assert transmit_skew(TIME, data, strobe_early, 5 * NS, 35 * NS) == pytest.approx(-15 * PS, abs=1 * PS)


def test_transmit_skew_without_strobe_fails():
    data = data_difference() + 1.0
    with pytest.raises(TimingError):
        transmit_skew(TIME, data, numpy.full_like(TIME, 1.0), 5 * NS, 35 * NS)
    with pytest.raises(TimingError):
        transmit_skew(TIME, data, square(0.45 * NS, 500 * PS, low=0.8, high=1.2, period_s=2 * NS), 5 * NS, 35 * NS)
