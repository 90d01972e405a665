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
from newel.eye import eye  # noqa: E402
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

# The ladder's cells lag the line by up to about 10 ps, which is most of the difference on the edges
WIDTH_PCT = 2.0
HEIGHT_PCT = 3.0
CENTRE_PS = 12.0
RMS_PCT = 2.0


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
    lines = [
        f".include {channel.DECK}",
        f"vvddq vddq 0 {VDDQ}",
        f"vdata data 0 pwl({source_points(bits, RISE_RAMP_PS, FALL_RAMP_PS)})",
        f"rdata data in_dq {SOURCE_OHM}",
        f"vaggressor aggressor 0 pwl({source_points(aggressor, AGGRESSOR_RAMP_PS, AGGRESSOR_RAMP_PS)})",
        f"raggressor aggressor in_aggr {AGGRESSOR_OHM}",
    ]
    for end in ("in_dq", "in_aggr", "out_dq", "out_aggr"):
        lines.append(f"cpad_{end} {end} 0 {channel.PAD_CAPACITANCE:g}")
    lines += [f"rodt_dq out_dq vddq {ODT_OHM}", f"rodt_aggr out_aggr vddq {ODT_OHM}"]
    lines += [f"rquiet_{end} {end} 0 50" for end in ("in_dqs_t", "in_dqs_c", "out_dqs_t", "out_dqs_c")]
    lines.append("xchannel in_dq in_aggr in_dqs_t in_dqs_c out_dq out_aggr out_dqs_t out_dqs_c 0 channel")
    return "\n".join(lines) + f"""
.control
save v(out_dq)
tran 2p {stop:g}p 0 2p
set wr_singlescale
set wr_vecnames
wrdata table.txt v(out_dq)
quit
.endc
"""


def test_pad_waveform_against_ladder(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = build(ROOT / "model", ROOT / "build" / "model")

    # Model waveform of the lane's pattern
    output = subprocess.run([str(folder / "newel_model_probe"), "waveform", str(TEST_SET), str(channel.DECK),
                             "27", "20", "27"], capture_output=True, text=True)
    assert output.returncode == 0, output.stderr
    lines = output.stdout.splitlines()
    header = dict(line.split(" = ") for line in lines[:4])
    model = numpy.array([float(line) for line in lines[4:]])
    step_ps, bit_start_ps = float(header["step_ps"]), float(header["bit_start_ps"])

    # Same pattern and aggressor through the ladder
    bits = ([0] * 8 + prbs7(192, seed=0x7F))[:BITS]
    aggressor = prbs7(256, seed=0x35)
    aggressor = [aggressor[0]] * 8 + aggressor[:BITS - 8]
    print(f"model ladder test: ngspice transient of {BITS} bits through the channel ladder", flush=True)
    result = simulate("ladder", "* model against the channel ladder", ladder_deck(bits, aggressor), tmp_path,
                      models=False)
    table = read_table(result["_folder"] / "table.txt")
    time_ps = table["time"] * 1e12 - OFFSET_PS
    ladder = table["v(out_dq)"]
    modelled = numpy.interp(time_ps, numpy.arange(len(model)) * step_ps, model)

    # Compare the waveforms over whole bits after the first two words
    window = (time_ps > 16 * UI_PS) & (time_ps < (BITS - 1) * UI_PS)
    swing = VDDQ - modelled[window].min()
    rms_pct = 100 * numpy.sqrt(numpy.mean((modelled - ladder)[window] ** 2)) / swing
    print(f"model ladder test: RMS difference {rms_pct:.2f}% of the swing", flush=True)
    assert rms_pct < RMS_PCT

    # Compare the eyes at the Vref threshold
    start = (16 * UI_PS + bit_start_ps) * 1e-12
    stop = ((BITS - 2) * UI_PS + bit_start_ps) * 1e-12
    seconds = time_ps * 1e-12
    reference = eye(seconds, ladder, THRESHOLD_V, UI_PS * 1e-12, bit_start_ps * 1e-12, start, stop)
    candidate = eye(seconds, modelled, THRESHOLD_V, UI_PS * 1e-12, bit_start_ps * 1e-12, start, stop)
    width_pct = 100 * (candidate["width_s"] / reference["width_s"] - 1)
    height_pct = 100 * (candidate["height_v"] / reference["height_v"] - 1)
    centre_ps = (candidate["centre_s"] - reference["centre_s"]) * 1e12
    print(f"model ladder test: ladder eye {reference['width_s'] * 1e12:.1f} ps by {reference['height_v'] * 1e3:.0f} mV, "
          f"model {width_pct:+.2f}% and {height_pct:+.2f}%, centre {centre_ps:+.1f} ps", flush=True)
    assert abs(width_pct) < WIDTH_PCT
    assert abs(height_pct) < HEIGHT_PCT
    assert abs(centre_ps) < CENTRE_PS
