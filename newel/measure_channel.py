# Channel measurements

from pathlib import Path

import numpy

from newel import channel
from newel.spice import SimulationError, corner, read_table, simulate

PAD_BIAS_V = 1.3
LOSS_FREQUENCY = 1e9

# Ports other than the DQ line, each terminated in the reference at both ends
QUIET_LINES = ("aggr", "dqs_t", "dqs_c")


def _ends(pads, reference):
    """Both ends of the DQ line, with the pad cell or with plain 200 fF capacitors."""
    if pads:
        lines = [
            "vddq vddq 0 {vdd}",
            f"vbias bias 0 {PAD_BIAS_V:g}",
            "xpad_near in_dq vddq 0 pad_esd",
            "xpad_far out_dq vddq 0 pad_esd",
            f"rload out_dq bias {reference:g}",
        ]
        dc = PAD_BIAS_V
    else:
        capacitance = channel.PAD_CAPACITANCE
        lines = [
            f"cpad_near in_dq 0 {capacitance:g}",
            f"cpad_far out_dq 0 {capacitance:g}",
            f"rload out_dq 0 {reference:g}",
        ]
        dc = 0.0
    return lines, dc


def line_circuit(source, pads=False, deck=channel.DECK, reference=channel.REFERENCE_OHM):
    """The channel with the DQ line between reference ports, driven by the given source value."""
    ends, dc = _ends(pads, reference)
    lines = [f".include {Path(deck).resolve()}"]
    lines.append(source.format(dc=dc))
    lines.append(f"rsource source in_dq {reference:g}")
    lines += ends
    lines.append("xchannel in_dq in_aggr in_dqs_t in_dqs_c out_dq out_aggr out_dqs_t out_dqs_c 0 channel")
    for line in QUIET_LINES:
        lines.append(f"rnear_{line} in_{line} 0 {reference:g}")
        lines.append(f"rfar_{line} out_{line} 0 {reference:g}")
    return "\n".join(lines)


def ac_body(sweep, pads=False, deck=channel.DECK, table="through.txt"):
    """Through response of the DQ line. The source has 2 V of AC, so v(out_dq) is S21."""
    circuit = line_circuit("vsource source 0 dc {dc:g} ac 2", pads, deck)
    return f"""{circuit}
.control
set wr_singlescale
set wr_vecnames
ac {sweep}
let through_real = real(v(out_dq))
let through_imag = imag(v(out_dq))
wrdata {table} through_real through_imag
quit
.endc
"""


def pulse_body(stop=20e-9, step=2e-12, start=200e-12, deck=channel.DECK, table="pulse.txt"):
    """The bench pulse into the DQ line. The source steps 2 V, so 1 V is launched."""
    width = channel.PULSE_WIDTH
    ramp = channel.PULSE_RAMP
    source = (f"vsource source 0 pulse(0 2 {start:g} {ramp:g} {ramp:g} {width - ramp:g} 1)")
    circuit = line_circuit(source, False, deck)
    return f"""{circuit}
.control
set wr_singlescale
set wr_vecnames
save v(out_dq)
tran {step:g} {stop:g} 0 {step:g}
wrdata {table} v(out_dq)
quit
.endc
"""


def read_through(folder, table="through.txt"):
    data = read_table(Path(folder) / table)
    for name in ("frequency", "through_real", "through_imag"):
        if name not in data:
            raise SimulationError(f"{folder}: no column {name} in {table}")
    response = data["through_real"] + 1j * data["through_imag"]
    if not numpy.all(numpy.isfinite(response)) or len(response) < 3:
        raise SimulationError(f"{folder}: unusable sweep in {table}")
    return data["frequency"], response


def loss_and_delay(frequency, response, at=LOSS_FREQUENCY):
    """Loss at one frequency of the sweep and the group delay from the two points beside it."""
    frequency = numpy.asarray(frequency, dtype=float)
    index = int(numpy.argmin(numpy.abs(frequency - at)))
    if abs(frequency[index] - at) > 1e-6 * at or index == 0 or index == len(frequency) - 1:
        raise SimulationError(f"the sweep has no interior point at {at:g} Hz")
    loss = float(channel.loss_db(response[index]))
    turn = numpy.angle(response[index + 1] / response[index - 1])
    delay = -turn / (2 * numpy.pi * (frequency[index + 1] - frequency[index - 1]))
    return loss, float(delay)


def channel_loss(folder=None):
    """Loss and delay of the DQ line at 1 GHz, with the pad cell at each end biased at 1.3 V."""
    name = corner()["name"]
    print(f"channel: DQ line with pad_esd at both ends, {name}, 0.5 to 1.5 GHz", flush=True)
    body = ac_body("lin 41 0.5e9 1.5e9", pads=True)
    result = simulate(f"channel_loss_{name}", "* channel loss", body, folder)
    frequency, response = read_through(result["_folder"])
    loss, delay = loss_and_delay(frequency, response)
    print(f"channel: {loss:.2f} dB and {delay * 1e12:.0f} ps at 1 GHz", flush=True)
    return {"channel_loss_db": loss, "channel_delay_ps": delay * 1e12}


def channel_loss_curve(pads=True, folder=None, per_decade=60):
    """Insertion loss of the DQ line from 10 MHz to 5 GHz, as (frequencies in Hz, dB)."""
    if pads:
        label = f"pad_esd, {corner()['name']}"
        name = f"channel_curve_{corner()['name']}"
    else:
        label = "200 fF capacitors"
        name = "channel_curve_capacitors"
    print(f"channel: loss curve with {label}, {per_decade} points a decade", flush=True)
    body = ac_body(f"dec {per_decade} 10e6 5e9", pads=pads)
    result = simulate(name, "* channel loss curve", body, folder, models=pads)
    frequency, response = read_through(result["_folder"])
    return frequency, channel.loss_db(response)
