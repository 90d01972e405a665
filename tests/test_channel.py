# Channel ladder against the line model

import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from newel import channel, measure_channel  # noqa: E402
from newel.spice import SimulationError, read_table, simulate  # noqa: E402

CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"

# S21 limits up to 3 GHz
TOP_FREQUENCY = 3e9
# The five-branch skin fit is within 4% of Rs*sqrt(f)*(1+j), which is worth about 0.2 dB at 3 GHz.
MAGNITUDE_DB = 0.4
# Cells of 21 ps lag a distributed line by N*(w*T)^3/24, about 7 degrees at 3 GHz, and the dielectric
# fit, whose capacitance falls with frequency, wins most of it back. Cells twice as long lag four
# times as much in all.
PHASE_DEG = 8.0

# Pulse limits, in percent of the peak and in ps
# The transient and the transformed sweep come from one netlist, so only the time step separates them.
SWEEP_PEAK_PCT = 0.3
SWEEP_TIME_PS = 3.0
SWEEP_RMS_PCT = 0.15
# The ladder's lag and fit error leave about 0.5% RMS and 10 ps on the peak against the model.
MODEL_PEAK_PCT = 2.0
MODEL_TIME_PS = 15.0
MODEL_RMS_PCT = 0.7

PULSE_START = 200e-12
PULSE_STOP = 15e-9
TIME_STEP = 2e-12


def require(program):
    if shutil.which(program) is None:
        pytest.fail(f"{program} is not installed")


def peak(time, values):
    """Largest value and its time, refined by a parabola through the three samples around it."""
    index = int(numpy.argmax(values))
    if index == 0 or index == len(values) - 1:
        return float(values[index]), float(time[index])
    before, centre, after = values[index - 1 : index + 2]
    curvature = before - 2 * centre + after
    offset = 0.5 * (before - after) / curvature if curvature else 0.0
    step = time[index + 1] - time[index]
    return float(centre - 0.25 * (before - after) * offset), float(time[index] + offset * step)


def pulse_mismatch(reference, candidate, time):
    """Peak error in percent, peak time error in ps and RMS error in percent of the reference peak."""
    reference_peak, reference_time = peak(time, reference)
    candidate_peak, candidate_time = peak(time, candidate)
    rms = numpy.sqrt(numpy.mean((candidate - reference) ** 2))
    return (
        100 * (candidate_peak / reference_peak - 1),
        (candidate_time - reference_time) * 1e12,
        100 * rms / reference_peak,
    )


def run_ladder(deck, folder):
    """ngspice sweep and pulse of the DQ line between 50 ohm ports with 200 fF at each end."""
    require("ngspice")
    if not Path(deck).exists():
        pytest.fail(f"no channel deck {deck}")
    print(f"channel test: ngspice sweep of {deck}, 801 points to 20 GHz", flush=True)
    sweep = simulate("sweep", "* channel sweep", measure_channel.ac_body("lin 801 1e3 20e9", deck=deck),
                     folder, models=False)
    frequency, response = measure_channel.read_through(sweep["_folder"])

    print(f"channel test: ngspice pulse of {deck}, {PULSE_STOP * 1e9:.0f} ns", flush=True)
    body = measure_channel.pulse_body(stop=PULSE_STOP, step=TIME_STEP, start=PULSE_START, deck=deck)
    pulse = simulate("pulse", "* channel pulse", body, folder, models=False)
    table = read_table(pulse["_folder"] / "pulse.txt")
    if "time" not in table or "v(out_dq)" not in table:
        raise SimulationError(f"{pulse['_folder']}: pulse table has no time or v(out_dq)")
    return frequency, response, table["time"], table["v(out_dq)"]


def compare(deck, folder):
    """Every way the ladder misses the model or its own sweep, as a list of messages."""
    frequency, response, time, voltage = run_ladder(deck, folder)
    model = channel.s21(frequency, path=deck)[0]
    failures = []

    # Compare S21 up to 3 GHz
    band = (frequency > 2 * channel.DC_FREQUENCY) & (frequency <= TOP_FREQUENCY)
    magnitude = 20 * numpy.log10(numpy.abs(response[band]) / numpy.abs(model[band]))
    phase = numpy.degrees(numpy.angle(response[band] / model[band]))
    worst_magnitude = numpy.max(numpy.abs(magnitude))
    worst_phase = numpy.max(numpy.abs(phase))
    print(f"channel test: S21 against the model, worst {worst_magnitude:.2f} dB and {worst_phase:.1f} deg",
          flush=True)
    if not worst_magnitude <= MAGNITUDE_DB:
        failures.append(f"S21 magnitude off by {worst_magnitude:.2f} dB (limit {MAGNITUDE_DB} dB)")
    if not worst_phase <= PHASE_DEG:
        failures.append(f"S21 phase off by {worst_phase:.1f} deg (limit {PHASE_DEG} deg)")

    # Compare the pulse with the transformed sweep and with the model
    grid = numpy.arange(0, PULSE_STOP, TIME_STEP)
    transient = numpy.interp(grid, time, voltage)
    from_sweep = channel.pulse_response(frequency, response, grid, start=PULSE_START)
    from_model = channel.pulse_response(frequency, model, grid, start=PULSE_START)
    checks = (
        ("sweep", from_sweep, SWEEP_PEAK_PCT, SWEEP_TIME_PS, SWEEP_RMS_PCT),
        ("model", from_model, MODEL_PEAK_PCT, MODEL_TIME_PS, MODEL_RMS_PCT),
    )
    for label, reference, peak_limit, time_limit, rms_limit in checks:
        peak_error, time_error, rms_error = pulse_mismatch(reference, transient, grid)
        print(f"channel test: pulse against the {label}, peak {peak_error:+.2f}%, "
              f"its time {time_error:+.1f} ps, RMS {rms_error:.3f}%", flush=True)
        if not abs(peak_error) <= peak_limit:
            failures.append(f"pulse peak off the {label} by {peak_error:+.2f}% (limit {peak_limit}%)")
        if not abs(time_error) <= time_limit:
            failures.append(f"pulse peak time off the {label} by {time_error:+.1f} ps (limit {time_limit} ps)")
        if not rms_error <= rms_limit:
            failures.append(f"pulse RMS off the {label} by {rms_error:.3f}% (limit {rms_limit}%)")
    return failures


def test_lossless_line_known_answer():
    print("channel test: model of a lossless matched 1.5 ns line", flush=True)
    deck = CASES / "lossless_line.spice"
    frequency = channel.sweep_frequencies()
    response = channel.s21(frequency, pad_capacitance=0.0, path=deck)[0]
    assert numpy.allclose(numpy.abs(response), 1.0, atol=1e-9)
    delay = channel.group_delay(frequency, response)
    assert numpy.allclose(delay[1:-1], 1.5e-9, rtol=1e-6)

    # Check that the pulse arrives 1.5 ns late with its full height and width
    time = numpy.arange(0, 4e-9, 1e-12)
    pulse = channel.pulse_response(frequency, response, time, start=PULSE_START)
    arrival = PULSE_START + 1.5e-9
    middle = arrival + channel.PULSE_RAMP / 2 + channel.PULSE_WIDTH / 2
    assert abs(numpy.interp(middle, time, pulse) - 1.0) < 0.01
    assert abs(numpy.interp(arrival - 100e-12, time, pulse)) < 0.01
    rising = time[numpy.argmax(pulse > 0.5)]
    assert abs(rising - (arrival + channel.PULSE_RAMP / 2)) < 3e-12


def test_loss_and_delay_known_answer():
    print("channel test: loss and delay of a 6 dB, 1.2 ns response", flush=True)
    frequency = numpy.linspace(0.5e9, 1.5e9, 41)
    response = 0.5 * numpy.exp(-2j * numpy.pi * frequency * 1.2e-9)
    loss, delay = measure_channel.loss_and_delay(frequency, response)
    assert abs(loss - 6.0206) < 1e-3
    assert abs(delay - 1.2e-9) < 1e-13
    with pytest.raises(SimulationError):
        measure_channel.loss_and_delay(frequency + 10e6, response)


def test_missing_or_garbled_inputs(tmp_path):
    print("channel test: missing and garbled inputs", flush=True)
    with pytest.raises(channel.ChannelError):
        channel.segments(path=tmp_path / "absent.spice")

    # Drop one value
    text = (CASES / "lossless_line.spice").read_text()
    short = tmp_path / "short.spice"
    short.write_text(text.replace(".param board_rs = 0\n", ""))
    with pytest.raises(channel.ChannelError):
        channel.segments(path=short)

    # Garble one number
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace("board_inductance = 250n", "board_inductance = 250nH/m"))
    with pytest.raises(channel.ChannelError):
        channel.segments(path=garbled)

    # Change a section count without its section lines
    drifted = tmp_path / "drifted.spice"
    drifted.write_text(text.replace("board_sections = 1", "board_sections = 2"))
    with pytest.raises(channel.ChannelError):
        channel.segments(path=drifted)

    # Garble a sweep table
    table = tmp_path / "through.txt"
    table.write_text(" frequency through_real through_imag\n 1e9 0.5\n")
    with pytest.raises(SimulationError):
        measure_channel.read_through(tmp_path)


def test_ladder_matches_model(tmp_path):
    failures = compare(channel.DECK, tmp_path)
    assert not failures, "; ".join(failures)


@pytest.mark.parametrize("fault", ["channel_half_sections", "channel_skin_sign"])
def test_fault_is_caught(fault, tmp_path):
    require("patch")
    patch_file = FAULTS / f"{fault}.patch"
    if not patch_file.exists():
        pytest.fail(f"no patch {patch_file}")
    assert patch_file.read_text().startswith("Deliberate test bug")

    # Patch a copy of the channel deck
    copy = tmp_path / "tree"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(channel.DECK, copy / "benches" / "channel.spice")
    print(f"channel test: applying {fault}", flush=True)
    result = subprocess.run(["patch", "-p1", "-i", str(patch_file)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    failures = compare(copy / "benches" / "channel.spice", tmp_path / "runs")
    print(f"channel test: {fault} gave {len(failures)} failures", flush=True)
    for failure in failures:
        print(f"channel test:   {failure}", flush=True)
    assert failures, f"{fault} was not caught"
