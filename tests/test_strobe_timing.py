# Strobe delay and sampling offset tests

import numpy
import pytest

from newel.bits import prbs7
from newel.lane import TimingError, first_edge_after, sampling_offset, strobe_delay, transmit_skew

VDD = 1.8
NS = 1e-9
PS = 1e-12
TIME = numpy.arange(0.0, 40 * NS, 5 * PS)


def square(first_rise_s, high_s, low=0.0, high=VDD, period_s=1 * NS, edge_s=40 * PS, extra=(), skip=None,
           skip_also=None):
    """A clock of rising edges at first_rise_s + k periods, its crossings at the edge centres.

    The pulses that would rise at skip or skip_also are left out.
    """
    points = [(0.0, low)]
    moment = first_rise_s
    while moment + period_s < TIME[-1]:
        if not any(mark is not None and abs(moment - mark) < period_s / 4 for mark in (skip, skip_also)):
            for centre, before, after in ((moment, low, high), (moment + high_s, high, low)):
                points += [(centre - edge_s / 2, before), (centre + edge_s / 2, after)]
        moment += period_s
    for centre, width in extra:
        points += [(centre - edge_s / 2, low), (centre, high), (centre + width, high), (centre + width + edge_s / 2, low)]
    points.sort()
    times, values = zip(*points)
    return numpy.interp(TIME, times, values)


def pads(first_rise_s=0.3 * NS, marker_s=20.3 * NS):
    """Receive-pad difference with one rising edge left out at marker_s, as the strobe's marker does."""
    return square(first_rise_s, 500 * PS, low=-0.5, high=0.5, skip=marker_s)


def clock(delay_s, high_s=400 * PS, extra=(), start_s=0.3 * NS):
    """The slicer clock that the pads make after delay_s, with its own marker."""
    return square(start_s + delay_s, high_s, extra=extra, skip=20.3 * NS + delay_s)


def test_known_delay_with_a_short_duty_clock():
    print("strobe delay: 1250 ps from the pads to clk0, with a 40% duty clock")
    result = strobe_delay(TIME, pads(), clock(1.25 * NS), VDD, 12 * NS, 22 * NS, 35 * NS)
    assert result["mean_s"] == pytest.approx(1250 * PS, abs=1 * PS)
    assert result["spread_s"] < 1 * PS
    assert result["edges"] >= 12


def test_delay_beyond_two_periods_is_counted_whole():
    result = strobe_delay(TIME, pads(), clock(2.45 * NS), VDD, 12 * NS, 25 * NS, 35 * NS)
    assert result["mean_s"] == pytest.approx(2450 * PS, abs=1 * PS)


def test_delay_below_a_period():
    result = strobe_delay(TIME, pads(), clock(0.55 * NS), VDD, 12 * NS, 22 * NS, 35 * NS)
    assert result["mean_s"] == pytest.approx(550 * PS, abs=1 * PS)


def test_lost_edges_before_the_marker_do_not_count():
    print("strobe delay: a clock that starts with two edges lost still pairs from the marker")
    late_start = clock(1.25 * NS, start_s=2.3 * NS)
    assert strobe_delay(TIME, pads(), late_start, VDD, 12 * NS, 22 * NS, 35 * NS)["mean_s"] == pytest.approx(1250 * PS, abs=1 * PS)


def test_runt_or_lost_edge_after_the_marker_fails():
    with pytest.raises(TimingError):
        strobe_delay(TIME, pads(), clock(1.25 * NS, extra=[(26.2 * NS, 60 * PS)]), VDD, 12 * NS, 22 * NS, 35 * NS)
    lost = square(1.55 * NS, 400 * PS, skip=21.55 * NS, skip_also=27.55 * NS)
    with pytest.raises(TimingError):
        strobe_delay(TIME, pads(), lost, VDD, 12 * NS, 22 * NS, 35 * NS)


def test_clock_without_its_marker_fails():
    with pytest.raises(TimingError):
        strobe_delay(TIME, pads(), square(1.55 * NS, 400 * PS), VDD, 12 * NS, 22 * NS, 35 * NS)
    with pytest.raises(TimingError):
        strobe_delay(TIME, pads(marker_s=50 * NS), clock(1.25 * NS), VDD, 12 * NS, 22 * NS, 35 * NS)


def test_garbled_traces_fail():
    broken = clock(1.25 * NS)
    broken[100] = numpy.nan
    with pytest.raises(TimingError):
        strobe_delay(TIME, pads(), broken, VDD, 12 * NS, 22 * NS, 35 * NS)
    with pytest.raises(TimingError):
        strobe_delay(TIME, pads(), clock(1.25 * NS)[:-5], VDD, 12 * NS, 22 * NS, 35 * NS)
    with pytest.raises(TimingError):
        strobe_delay(TIME, numpy.zeros_like(TIME), clock(1.25 * NS), VDD, 12 * NS, 22 * NS, 35 * NS)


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


def test_first_edge_after_a_time():
    trace = square(0.3 * NS, 500 * PS)
    assert first_edge_after(TIME, trace, VDD / 2, 10 * NS) == pytest.approx(10.3 * NS, abs=1 * PS)
    assert first_edge_after(TIME, trace, VDD / 2, 10.31 * NS) == pytest.approx(11.3 * NS, abs=1 * PS)
    with pytest.raises(TimingError):
        first_edge_after(TIME, trace, 2 * VDD, 0.0)
