# Model pad waveform against the channel ladder

import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from newel import channel  # noqa: E402
from newel.bits import prbs7  # noqa: E402
from newel.eye import crossings, eye  # noqa: E402
from newel.spice import read_table, simulate  # noqa: E402

from tests.test_model import TEST_SET, build  # noqa: E402

BITS = 64
UI_PS = 500.0
VDDQ = 1.8
THRESHOLD_V = 1.275
# Transmit edges of the test set (20-80% times as whole ramps) and the lane's aggressor
RISE_RAMP_PS = 45 / 0.6
FALL_RAMP_PS = 50 / 0.6
AGGRESSOR_RAMP_PS = 60.0
AGGRESSOR_OHM = 34.0
# Driver and ODT of the test set at codes 27, 20 and 27; the ladder sees their mean as the source
SOURCE_OHM = 0.5 * (238 / 7 + 239.4 / 7)
ODT_OHM = 238 / 5
OFFSET_PS = 1000.0
# The test set's input switch and slicers on the DQ receive pad
SWITCH_PAD_F = 78e-15
SWITCH_OHM = 32.0
SLICER_INPUT_F = 550e-15

# The ladder's cells lag the line by up to about 10 ps, which is most of the difference on the edges
WIDTH_PCT = 2.0
HEIGHT_PCT = 3.0
CENTRE_PS = 12.0
RMS_PCT = 2.0
# DQ and the strobe lag alike in the ladder, so the eye centre against the strobe is held closer
STROBE_CENTRE_PS = 4.0


def source_points(bits, rise_ps, fall_ps):
    """PWL points of a source whose edges are centred on the bit boundaries, from OFFSET_PS."""
    points = [(0.0, VDDQ if bits[0] else 0.0)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            ramp = rise_ps if bits[index] else fall_ps
            centre = index * UI_PS + OFFSET_PS
            points += [(centre - ramp / 2, VDDQ if bits[index - 1] else 0.0),
                       (centre + ramp / 2, VDDQ if bits[index] else 0.0)]
    return " ".join(f"{time:.3f}p {level:g}" for time, level in points)


def ladder_deck(bits, aggressor):
    stop = (len(bits) + 4) * UI_PS + OFFSET_PS
    strobe = [index % 2 for index in range(len(bits))]
    complement = [1 - bit for bit in strobe]
    lines = [
        f".include {channel.DECK}",
        f"vvddq vddq 0 {VDDQ}",
        f"vdata data 0 pwl({source_points(bits, RISE_RAMP_PS, FALL_RAMP_PS)})",
        f"rdata data in_dq {SOURCE_OHM}",
        f"vaggressor aggressor 0 pwl({source_points(aggressor, AGGRESSOR_RAMP_PS, AGGRESSOR_RAMP_PS)})",
        f"raggressor aggressor in_aggr {AGGRESSOR_OHM}",
        f"vstrobe strobe 0 pwl({source_points(strobe, RISE_RAMP_PS, FALL_RAMP_PS)})",
        f"rstrobe strobe in_dqs_t {SOURCE_OHM}",
        f"vcomplement complement 0 pwl({source_points(complement, RISE_RAMP_PS, FALL_RAMP_PS)})",
        f"rcomplement complement in_dqs_c {SOURCE_OHM}",
    ]
    ends = ("in_dq", "in_aggr", "in_dqs_t", "in_dqs_c", "out_dq", "out_aggr", "out_dqs_t", "out_dqs_c")
    for end in ends:
        lines.append(f"cpad_{end} {end} 0 {channel.PAD_CAPACITANCE:g}")
    lines += [f"rodt_{end} {end} vddq {ODT_OHM}" for end in ends[4:]]
    lines += [f"cswitch out_dq 0 {SWITCH_PAD_F:g}", f"rswitch out_dq slicer_in {SWITCH_OHM:g}",
              f"cslicer slicer_in 0 {SLICER_INPUT_F:g}"]
    lines.append("xchannel in_dq in_aggr in_dqs_t in_dqs_c out_dq out_aggr out_dqs_t out_dqs_c 0 channel")
    return "\n".join(lines) + f"""
.control
save v(out_dq) v(slicer_in) v(out_dqs_t) v(out_dqs_c)
tran 2p {stop:g}p 0 2p
set wr_singlescale
set wr_vecnames
wrdata table.txt v(out_dq) v(slicer_in) v(out_dqs_t) v(out_dqs_c)
quit
.endc
"""


def model_trace(folder, kind):
    """A model waveform of the test set, with its bit start and sample step."""
    output = subprocess.run([str(folder / "newel_model_probe"), kind, str(TEST_SET), str(channel.DECK),
                             "27", "20", "27"], capture_output=True, text=True)
    assert output.returncode == 0, output.stderr
    lines = output.stdout.splitlines()
    header = dict(line.split(" = ") for line in lines[:4])
    return numpy.array([float(line) for line in lines[4:]]), float(header["step_ps"]), float(header["bit_start_ps"])


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = build(ROOT / "model", ROOT / "build" / "model")

    # Same pattern, aggressor and strobe through the ladder
    bits = ([0] * 8 + prbs7(192, seed=0x7F))[:BITS]
    aggressor = prbs7(256, seed=0x35)
    aggressor = [aggressor[0]] * 8 + aggressor[:BITS - 8]
    print(f"model ladder test: ngspice transient of {BITS} bits through the channel ladder", flush=True)
    result = simulate("ladder", "* model against the channel ladder", ladder_deck(bits, aggressor),
                      tmp_path_factory.mktemp("ladder"), models=False)
    table = read_table(result["_folder"] / "table.txt")
    return folder, table


@pytest.mark.parametrize("kind, node", [("waveform", "v(out_dq)"), ("slicer-waveform", "v(slicer_in)")])
def test_waveform_against_ladder(ladder, kind, node):
    folder, table = ladder
    model, step_ps, bit_start_ps = model_trace(folder, kind)
    time_ps = table["time"] * 1e12 - OFFSET_PS
    reference = table[node]
    modelled = numpy.interp(time_ps, numpy.arange(len(model)) * step_ps, model)

    # Compare the waveforms over whole bits after the first two words
    window = (time_ps > 16 * UI_PS) & (time_ps < (BITS - 1) * UI_PS)
    swing = VDDQ - modelled[window].min()
    rms_pct = 100 * numpy.sqrt(numpy.mean((modelled - reference)[window] ** 2)) / swing
    print(f"model ladder test: {node} RMS difference {rms_pct:.2f}% of the swing", flush=True)
    assert rms_pct < RMS_PCT

    # Compare the eyes at the Vref threshold
    start = (16 * UI_PS + bit_start_ps) * 1e-12
    stop = ((BITS - 2) * UI_PS + bit_start_ps) * 1e-12
    seconds = time_ps * 1e-12
    expected = eye(seconds, reference, THRESHOLD_V, UI_PS * 1e-12, bit_start_ps * 1e-12, start, stop)
    candidate = eye(seconds, modelled, THRESHOLD_V, UI_PS * 1e-12, bit_start_ps * 1e-12, start, stop)
    width_pct = 100 * (candidate["width_s"] / expected["width_s"] - 1)
    height_pct = 100 * (candidate["height_v"] / expected["height_v"] - 1)
    centre_ps = (candidate["centre_s"] - expected["centre_s"]) * 1e12
    print(f"model ladder test: {node} eye {expected['width_s'] * 1e12:.1f} ps by "
          f"{expected['height_v'] * 1e3:.0f} mV, model {width_pct:+.2f}% and {height_pct:+.2f}%, "
          f"centre {centre_ps:+.1f} ps", flush=True)
    assert abs(width_pct) < WIDTH_PCT
    assert abs(height_pct) < HEIGHT_PCT
    assert abs(centre_ps) < CENTRE_PS


@pytest.mark.parametrize("kind, node", [("waveform", "v(out_dq)"), ("slicer-waveform", "v(slicer_in)")])
def test_eye_centre_against_the_running_strobe(ladder, kind, node):
    folder, table = ladder
    model, step_ps, bit_start_ps = model_trace(folder, kind)
    time_ps = table["time"] * 1e12 - OFFSET_PS
    seconds = time_ps * 1e-12
    ui_s = UI_PS * 1e-12
    start = (16 * UI_PS + bit_start_ps) * 1e-12
    stop = ((BITS - 2) * UI_PS + bit_start_ps) * 1e-12

    # Time the ladder's eye from its own strobe crossings at the receive pads
    strobe = crossings(seconds, table["v(out_dqs_t)"] - table["v(out_dqs_c)"], 0.0)
    strobe = strobe[(strobe > start) & (strobe < stop)]
    assert len(strobe) > 40
    folded = numpy.mod(strobe - strobe[0] + ui_s / 2, ui_s) - ui_s / 2
    reference_s = strobe[0] + folded.mean()
    expected = eye(seconds, table[node], THRESHOLD_V, ui_s, reference_s, start, stop)["centre_s"] * 1e12

    # The model's eye is timed from its own bit start
    modelled = numpy.interp(time_ps, numpy.arange(len(model)) * step_ps, model)
    candidate = eye(seconds, modelled, THRESHOLD_V, ui_s, bit_start_ps * 1e-12, start, stop)["centre_s"] * 1e12
    print(f"model ladder test: {node} eye centre {expected:.1f} ps after the ladder's strobe crossing, "
          f"model {candidate:.1f} ps", flush=True)
    assert abs(candidate - expected) < STROBE_CENTRE_PS
