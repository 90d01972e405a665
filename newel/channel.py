# Channel model

import re
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "channel.spice"

SEGMENTS = ("controller_package", "board", "dram_package")
QUANTITIES = ("length", "inductance", "capacitance", "rdc", "rs", "tand", "coupling_dq", "coupling_dqs", "sections")

PAD_CAPACITANCE = 200e-15
REFERENCE_OHM = 50.0

# The bench pulse: 500 ps between the 50% points, linear 75 ps ramps (60 ps from 10% to 90%)
PULSE_WIDTH = 500e-12
PULSE_RAMP = 75e-12

# The DC bin of a sweep is taken at this frequency, where every formula is still finite
DC_FREQUENCY = 1e3

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\w+)", re.IGNORECASE)


class ChannelError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ChannelError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_parameters(path=DECK):
    """Every .param of the deck whose value is a plain number."""
    path = Path(path)
    if not path.exists():
        raise ChannelError(f"no channel deck {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = PARAMETER.match(line)
        if match and not match.group(2).startswith("{"):
            values[match.group(1).lower()] = spice_number(match.group(2))
    return values


def section_lines(path=DECK):
    """How many section instances each segment subcircuit of the deck holds."""
    counts = {}
    current = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        match = SUBCIRCUIT.match(line)
        if match:
            current = match.group(1).lower()
        elif words and words[0].lower() == ".ends":
            current = None
        elif current in SEGMENTS and words and words[0].lower().startswith("x"):
            if f"{current}_section" in (word.lower() for word in words):
                counts[current] = counts.get(current, 0) + 1
    return counts


def segments(pair="dq", path=DECK):
    """Per-metre constants of each segment, controller end first."""
    if pair not in ("dq", "dqs"):
        raise ChannelError(f"no pair {pair!r}")
    values = read_parameters(path)
    result = []
    for segment in SEGMENTS:
        names = {quantity: f"{segment}_{quantity}" for quantity in QUANTITIES}
        missing = [name for name in names.values() if name not in values]
        if missing:
            raise ChannelError(f"{path}: no value for {', '.join(missing)}")
        constants = {quantity: values[name] for quantity, name in names.items()}
        constants["coupling"] = constants[f"coupling_{pair}"]
        constants["name"] = segment
        if constants["length"] <= 0 or constants["inductance"] <= 0 or constants["capacitance"] <= 0:
            raise ChannelError(f"{path}: {segment} needs a positive length, inductance and capacitance")
        result.append(constants)

    # Check that the ladder holds the sections its values were divided by
    lines = section_lines(path)
    for constants in result:
        if lines.get(constants["name"], 0) != constants["sections"]:
            raise ChannelError(f"{path}: {constants['name']} has {lines.get(constants['name'], 0)} section lines "
                               f"for a count of {constants['sections']:g}")
    return result


def line_constants(segment, frequency):
    """Series impedance and shunt admittance per metre, for the self and the mutual terms.

    R(f) = Rdc + Rs*sqrt(f)*(1+j) is used as written, not the ladder's fitted network.
    The capacitance is split into ground and mutual parts by the coupling, and each part
    has G = w*C*tan(delta).
    """
    omega = 2 * numpy.pi * frequency
    resistance = segment["rdc"] + segment["rs"] * numpy.sqrt(frequency) * (1 + 1j)
    z_self = resistance + 1j * omega * segment["inductance"]
    z_mutual = 1j * omega * segment["coupling"] * segment["inductance"]
    loss = 1 - 1j * segment["tand"]
    y_ground = 1j * omega * segment["capacitance"] * (1 - segment["coupling"]) * loss
    y_mutual = 1j * omega * segment["capacitance"] * segment["coupling"] * loss
    return z_self, z_mutual, y_ground, y_mutual


def _line_abcd(impedance, admittance, length):
    gamma = numpy.sqrt(impedance * admittance)
    characteristic = numpy.sqrt(impedance / admittance)
    cosh = numpy.cosh(gamma * length)
    sinh = numpy.sinh(gamma * length)
    return cosh, characteristic * sinh, sinh / characteristic, cosh


def segment_chain(segment, frequency):
    """4x4 chain matrix of a symmetric coupled pair, from its even and odd modes."""
    z_self, z_mutual, y_ground, y_mutual = line_constants(segment, frequency)
    even = _line_abcd(z_self + z_mutual, y_ground, segment["length"])
    odd = _line_abcd(z_self - z_mutual, y_ground + 2 * y_mutual, segment["length"])

    # Return from modes to lines
    chain = numpy.zeros((len(frequency), 4, 4), dtype=complex)
    for index, (row, column) in enumerate(((0, 0), (0, 1), (1, 0), (1, 1))):
        same = (even[index] + odd[index]) / 2
        other = (even[index] - odd[index]) / 2
        chain[:, 2 * row, 2 * column] = same
        chain[:, 2 * row + 1, 2 * column + 1] = same
        chain[:, 2 * row, 2 * column + 1] = other
        chain[:, 2 * row + 1, 2 * column] = other
    return chain


def _shunt_chain(admittance):
    chain = numpy.tile(numpy.eye(4, dtype=complex), (len(admittance), 1, 1))
    chain[:, 2:4, 0:2] = admittance
    return chain


def chain(frequency, pair="dq", pad_capacitance=PAD_CAPACITANCE, path=DECK):
    """Pad, three segments, pad. The pad sits on the first line of the pair only."""
    frequency = numpy.asarray(frequency, dtype=float)
    pad = numpy.zeros((len(frequency), 2, 2), dtype=complex)
    pad[:, 0, 0] = 2j * numpy.pi * frequency * pad_capacitance
    pad_chain = _shunt_chain(pad)
    result = pad_chain
    for segment in segments(pair, path):
        result = result @ segment_chain(segment, frequency)
    return result @ pad_chain


def s21(frequency, pair="dq", pad_capacitance=PAD_CAPACITANCE, reference=REFERENCE_OHM, path=DECK):
    """Through response of the first line and far-end coupling into the second.

    Every end is terminated in the reference, and the first line is driven.
    """
    total = chain(frequency, pair, pad_capacitance, path)
    load = numpy.eye(2) / reference
    voltage_ratio = total[:, 0:2, 0:2] + total[:, 0:2, 2:4] @ load
    current_ratio = total[:, 2:4, 0:2] + total[:, 2:4, 2:4] @ load
    drive = numpy.tile(numpy.array([[1.0], [0.0]]), (len(total), 1, 1))
    far_end = numpy.linalg.solve(voltage_ratio + reference * current_ratio, drive)[:, :, 0]
    return 2 * far_end[:, 0], 2 * far_end[:, 1]


def loss_db(response):
    return -20 * numpy.log10(numpy.abs(response))


def group_delay(frequency, response):
    phase = numpy.unwrap(numpy.angle(response))
    return -numpy.gradient(phase, 2 * numpy.pi * numpy.asarray(frequency))


def pulse_spectrum(frequency, start=0.0, width=PULSE_WIDTH, ramp=PULSE_RAMP):
    """Spectrum of a 1 V trapezoid that begins to rise at start.

    It is the rectangle of the given width convolved with a ramp-long box, so its
    50% points are exactly width apart and its edges are straight.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    centre = start + ramp / 2 + width / 2
    return width * numpy.sinc(frequency * width) * numpy.sinc(frequency * ramp) * numpy.exp(-2j * numpy.pi * frequency * centre)


def sweep_frequencies(step=25e6, top=20e9):
    """The grid of an ngspice "ac lin" sweep for the inverse transform. Its first point stands for DC."""
    count = int(round(top / step))
    return numpy.linspace(DC_FREQUENCY, top, count + 1)


def pulse_response(frequency, response, time, start=0.0, width=PULSE_WIDTH, ramp=PULSE_RAMP):
    """Output for the bench pulse, by inverse Fourier transform of a one-sided uniform sweep.

    The first bin is taken as DC. The result repeats every 1/step, so the window must hold the
    whole response.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    steps = numpy.diff(frequency)
    step = steps.mean()
    if len(frequency) < 3 or numpy.ptp(steps) > 1e-6 * step or frequency[0] > 0.01 * step:
        raise ChannelError("the sweep must be uniform and start near DC")
    spectrum = numpy.asarray(response) * pulse_spectrum(frequency, start, width, ramp)
    weights = numpy.full(len(frequency), 2 * step)
    weights[0] = step
    phase = numpy.exp(2j * numpy.pi * numpy.outer(numpy.asarray(time, dtype=float), frequency))
    return (phase @ (spectrum * weights)).real
