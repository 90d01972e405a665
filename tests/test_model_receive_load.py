# Receive load and strobe reference of the model

import importlib.util
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from newel.measure_rx import switch_load  # noqa: E402
from newel.spice import SimulationError  # noqa: E402

SCRIPT = ROOT / "benches" / "strobe_reference.py"
spec = importlib.util.spec_from_file_location("strobe_reference", SCRIPT)
strobe_reference = importlib.util.module_from_spec(spec)
spec.loader.exec_module(strobe_reference)

UI_S = 500e-12


def network(frequency_hz, pad_f, ohm, input_f):
    """Pad admittance and slicer-input transfer of the lumped switch load."""
    omega = 2 * math.pi * frequency_hz
    transfer = 1 / (1 + 1j * omega * ohm * input_f)
    return 1j * omega * pad_f + 1j * omega * input_f * transfer, transfer


@pytest.mark.parametrize("pad_f, ohm, input_f", [(78e-15, 32.0, 550e-15), (550e-15, 64.0, 78e-15)])
def test_switch_load_recovers_its_network(pad_f, ohm, input_f):
    print(f"receive load: {pad_f * 1e15:.0f} fF, {ohm:.0f} ohm into {input_f * 1e15:.0f} fF from one AC point")
    admittance, transfer = network(1e9, pad_f, ohm, input_f)
    load = switch_load(1e9, admittance, transfer)
    assert load["input_switch_pad_ff"] == pytest.approx(pad_f * 1e15, rel=1e-9)
    assert load["input_switch_vref_ohm"] == pytest.approx(ohm, rel=1e-9)
    assert load["slicer_input_ff"] == pytest.approx(input_f * 1e15, rel=1e-9)


def test_switch_load_scales_with_the_frequency():
    print("receive load: a point taken at 1 GHz and read as 2 GHz halves both capacitances")
    admittance, transfer = network(1e9, 78e-15, 32.0, 550e-15)
    load = switch_load(2e9, admittance, transfer)
    assert load["input_switch_pad_ff"] == pytest.approx(39.0, rel=1e-9)
    assert load["input_switch_vref_ohm"] == pytest.approx(32.0, rel=1e-9)
    assert load["slicer_input_ff"] == pytest.approx(275.0, rel=1e-9)


@pytest.mark.parametrize("frequency, admittance, transfer", [
    (1e9, "garbled", 0.9 - 0.1j),
    (1e9, complex(float("nan"), 1e-3), 0.9 - 0.1j),
    (0.0, 1e-4 + 3e-3j, 0.9 - 0.1j),
    (1e9, 1e-4 + 3e-3j, 0.9 + 0.1j),
    (1e9, -1e-4 + 3e-3j, 0.9 - 0.1j),
])
def test_switch_load_refuses_a_bad_point(frequency, admittance, transfer):
    print(f"receive load: refuses {frequency!r}, {admittance!r}, {transfer!r}")
    with pytest.raises(SimulationError):
        switch_load(frequency, admittance, transfer)


def strobe_trace(phase_s, count=40):
    """A 1 GHz differential strobe whose crossings fall at phase_s of every UI."""
    seconds = numpy.arange(0, count * UI_S, 1e-12)
    return seconds, numpy.sin(math.pi * (seconds - phase_s) / UI_S)


@pytest.mark.parametrize("phase_ps", [120.0, 497.0, 3.0])
def test_strobe_reference_folds_on_the_ui(phase_ps):
    print(f"strobe reference: crossings at {phase_ps} ps of the UI")
    seconds, strobe = strobe_trace(phase_ps * 1e-12)
    found = strobe_reference.strobe_reference_s(seconds, strobe, 2e-9, 18e-9)
    offset_ps = (numpy.mod(found - phase_ps * 1e-12 + UI_S / 2, UI_S) - UI_S / 2) * 1e12
    assert abs(offset_ps) < 0.05


def test_strobe_reference_refuses_a_garbled_trace():
    print("strobe reference: too few crossings, a gap in the trace, and traces of unequal length")
    seconds, strobe = strobe_trace(120e-12)
    with pytest.raises(ValueError):
        strobe_reference.strobe_reference_s(seconds, strobe, 2e-9, 2.6e-9)
    broken = strobe.copy()
    broken[500] = numpy.nan
    with pytest.raises(ValueError):
        strobe_reference.strobe_reference_s(seconds, broken, 2e-9, 18e-9)
    with pytest.raises(ValueError):
        strobe_reference.strobe_reference_s(seconds[:-1], strobe, 2e-9, 18e-9)
