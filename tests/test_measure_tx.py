# Transmitter measurement tests

import numpy
import pytest

from newel.measure_tx import (TransmitError, edges_20_80, pick_codes, strobe_high_minus_low, strobe_skew,
                              zq_offset_statistics)

UI = 500e-12


def square(rise_s, fall_s, low=0.8, high=1.8, step=1e-12, bits=8, delay=0.0):
    """1010 at 2 Gb/s with linear edges of the given 0-100% times, starting low."""
    time = numpy.arange(0, bits * UI, step)
    into = time - delay
    bit = numpy.floor(into / UI)
    since = into - bit * UI
    rising = numpy.clip(since / rise_s, 0, 1)
    falling = numpy.clip(since / fall_s, 0, 1)
    value = numpy.where(bit % 2 == 0, low + (high - low) * rising, high - (high - low) * falling)
    return time, numpy.where(bit < 0, low, value)


def test_edges_of_a_known_ramp():
    print("tx: 100 ps rise and 50 ps fall give 60 and 30 ps from 20 to 80%")
    time, value = square(100e-12, 50e-12)
    rise, fall = edges_20_80(time, value, 0.6e-9)
    assert rise == pytest.approx(60e-12, abs=1e-12)
    assert fall == pytest.approx(30e-12, abs=1e-12)


def test_edges_keep_rise_and_fall_apart():
    print("tx: swapped rise and fall times swap the figures")
    time, value = square(50e-12, 100e-12)
    rise, fall = edges_20_80(time, value, 0.6e-9)
    assert rise == pytest.approx(30e-12, abs=1e-12)
    assert fall == pytest.approx(60e-12, abs=1e-12)


def test_strobe_skew_sign():
    print("tx: a strobe 20 ps late reads +20 ps, 20 ps early reads -20 ps")
    time, dq = square(60e-12, 60e-12)
    for delay in (20e-12, -20e-12):
        _, strobe = square(60e-12, 60e-12, delay=delay)
        complement = 2.6 - strobe
        assert strobe_skew(time, dq, strobe, complement, 0.6e-9) == pytest.approx(delay, abs=1e-12)


def test_flat_pad_fails():
    time = numpy.arange(0, 4e-9, 1e-12)
    with pytest.raises(TransmitError):
        edges_20_80(time, numpy.full_like(time, 1.8), 1e-9)


def test_codes_nearest_the_target_in_either_order():
    print("tx: the pull-up nearest 240 ohm, then the pull-down nearest that leg")
    pullup = {0: 1e9, 1: 300.0, 2: 250.0, 3: 235.0, 4: 200.0}
    pulldown = {0: 1e9, 1: 260.0, 2: 236.0, 3: 220.0}
    assert pick_codes(pullup, pulldown) == (3, 2)
    reversed_pullup = {code: pullup[4 - code] if code else 1e9 for code in pullup}
    assert pick_codes(reversed_pullup, pulldown)[0] == 1


def test_code_zero_is_never_picked():
    assert pick_codes({0: 240.0, 1: 400.0}, {0: 240.0, 1: 390.0}) == (1, 1)


def test_offset_sigma_of_known_samples():
    print("tx: offsets of +-1 mV have a sigma near 1 mV, and +-2 mV twice that")
    one = zq_offset_statistics([1.0, -1.0] * 15)
    two = zq_offset_statistics([-2.0, 2.0] * 15)
    assert one["zq_offset_sigma_mv"] == pytest.approx(1.017, abs=1e-3)
    assert two["zq_offset_sigma_mv"] == pytest.approx(2 * one["zq_offset_sigma_mv"])
    assert zq_offset_statistics([3.0, -5.0, 1.0])["zq_offset_worst_mv"] == 5.0
    assert zq_offset_statistics([-5.0, 3.0, 1.0])["zq_offset_worst_mv"] == 5.0


def test_offset_at_search_edge_or_garbled_fails():
    with pytest.raises(TransmitError):
        zq_offset_statistics([1.0, 7.95], search_mv=8.0)
    with pytest.raises(TransmitError):
        zq_offset_statistics([1.0, float("nan")])
    with pytest.raises(TransmitError):
        zq_offset_statistics([1.0])


def test_strobe_skew_ignores_a_dq_edge_at_the_end():
    print("tx: a DQ edge too close to the end of the record to find its strobe is left out")
    time, dq = square(60e-12, 60e-12)
    _, strobe = square(60e-12, 60e-12, delay=30e-12)
    complement = 2.6 - strobe
    keep = time < 3.55e-9
    assert strobe_skew(time[keep], dq[keep], strobe[keep], complement[keep], 0.6e-9) == pytest.approx(30e-12, abs=1e-12)


def strobe_pair(high_s, periods=8, edge_s=60e-12, step=1e-12):
    """A 1 GHz strobe pair whose difference is high for high_s from each rising crossing."""
    time = numpy.arange(0, periods * 2 * UI, step)
    since = numpy.mod(time, 2 * UI)
    rising = numpy.clip((since - edge_s / 2) / edge_s, 0, 1)
    falling = numpy.clip((since - high_s - edge_s / 2) / edge_s, 0, 1)
    true = 0.8 + 1.0 * numpy.minimum(rising, 1 - falling)
    return time, true, 2.6 - true


def test_strobe_high_minus_low_both_signs():
    print("tx: a strobe high for 520 ps reads +40 ps, high for 480 ps reads -40 ps")
    for high, expected in ((520e-12, 40e-12), (480e-12, -40e-12)):
        time, true, complement = strobe_pair(high)
        assert strobe_high_minus_low(time, true, complement, 0.3e-9) == pytest.approx(expected, abs=1e-12)


def test_strobe_high_minus_low_refuses_a_flat_or_short_strobe():
    time, true, complement = strobe_pair(500e-12)
    with pytest.raises(TransmitError):
        strobe_high_minus_low(time, numpy.full_like(time, 1.3), numpy.full_like(time, 1.3), 0.3e-9)
    with pytest.raises(TransmitError):
        strobe_high_minus_low(time[:1500], true[:1500], complement[:1500], 0.3e-9)
