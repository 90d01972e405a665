# Eye measurement tests

import numpy
import pytest

from newel.eye import EyeError, eye
from tests.helpers import read_case

UI = 500e-12


def measure(name, threshold=1.275, reference=0.0):
    time, columns, _ = read_case(name)
    return eye(time, columns[:, 0], threshold, UI, reference, 0.0, time[-1])


def test_jittered_eye_width_and_height():
    print("eye: crossings from -20 to +30 ps, weak levels 1.70 and 0.85 V")
    result = measure("eye_jitter.pwl")
    assert result["width_s"] == pytest.approx(450e-12, abs=0.5e-12)
    assert result["height_v"] == pytest.approx(0.85, abs=1e-3)
    assert result["centre_s"] == pytest.approx(255e-12, abs=0.5e-12)


def test_weak_bits_found_early_or_late():
    print("eye: the worst levels early and late in the record")
    early, late = measure("eye_jitter.pwl"), measure("eye_jitter_late.pwl")
    assert early["height_v"] == pytest.approx(0.85, abs=1e-3)
    assert late["height_v"] == pytest.approx(0.85, abs=1e-3)


def test_gap_across_the_fold():
    print("eye: the open gap wraps round the folded UI")
    result = measure("eye_jitter.pwl", reference=200e-12)
    assert result["width_s"] == pytest.approx(450e-12, abs=0.5e-12)
    assert result["centre_s"] == pytest.approx(55e-12, abs=0.5e-12)


def test_duty_distortion_closes_both_sides():
    print("eye: rising edges late, falling edges early")
    result = measure("eye_duty.pwl")
    assert result["width_s"] == pytest.approx(420e-12, abs=0.5e-12)
    assert result["height_v"] == pytest.approx(1.05, abs=1e-3)


def test_threshold_moves_crossings_the_right_way():
    print("eye: a raised threshold narrows an eye with sloped edges")
    assert measure("eye_clean.pwl")["width_s"] == pytest.approx(500e-12, abs=0.5e-12)
    raised = measure("eye_clean.pwl", threshold=1.485)
    assert raised["width_s"] == pytest.approx(460e-12, abs=0.5e-12)
    assert raised["height_v"] == pytest.approx(1.05, abs=1e-3)


def test_garbled_traces_fail():
    time, columns, _ = read_case("eye_jitter.pwl")
    volts = columns[:, 0]
    with pytest.raises(EyeError):
        eye(time[:-1], volts, 1.275, UI, 0.0, 0.0, time[-2])
    broken = volts.copy()
    broken[10] = numpy.nan
    with pytest.raises(EyeError):
        eye(time, broken, 1.275, UI, 0.0, 0.0, time[-1])
    with pytest.raises(EyeError):
        eye(time[::-1], volts[::-1], 1.275, UI, 0.0, 0.0, time[-1])
    with pytest.raises(EyeError):
        eye(time, volts, 2.5, UI, 0.0, 0.0, time[-1])
    with pytest.raises(EyeError):
        eye(time, volts, 1.275, UI, 0.0, 0.0, time[-1] * 2)
