# Code read-back from the circuit

from . import measure_dqs

STROBE_BITS = 7
FINE_BITS = 3

# Strobe-domain register outputs inside dqs_delay_line, bit 0 first
REGISTER_NETS = [f"cb{bit}" for bit in range(STROBE_BITS)]

# What the line uses: the tap selects and fine lines that the delay tables read, then the fine
# lines' complements
LINE_NETS = measure_dqs.LINE_NETS
COMPLEMENT_NETS = [f"fineb{bit}" for bit in range(FINE_BITS)]


class ReadbackError(ValueError):
    pass


def logic_level(volts, vdd):
    """1 above 90% of the supply, 0 below 10%, None in between."""
    volts = float(volts)
    if volts != volts:
        raise ReadbackError("a read-back level is not a number")
    if volts >= 0.9 * vdd:
        return 1
    if volts <= 0.1 * vdd:
        return 0
    return None


def gray_to_binary(gray, width):
    binary = bit = 0
    for position in reversed(range(width)):
        bit ^= (gray >> position) & 1
        binary |= bit << position
    return binary


def binary_code(volts, vdd):
    """A code from its bit levels, bit 0 first; None when a bit is undecided."""
    levels = [logic_level(level, vdd) for level in volts]
    if not levels:
        raise ReadbackError("an empty bus")
    if None in levels:
        return None
    return sum(level << bit for bit, level in enumerate(levels))


def strobe_code(volts, vdd):
    """The strobe-domain register's code from cb0..cb6, bit 0 first.

    cb2..cb0 hold the fine code in binary and cb6..cb3 the coarse code in Gray.
    """
    if len(volts) != STROBE_BITS:
        raise ReadbackError(f"{len(volts)} register bits, {STROBE_BITS} expected")
    fine = binary_code(volts[:FINE_BITS], vdd)
    gray = binary_code(volts[FINE_BITS:], vdd)
    if fine is None or gray is None:
        return None
    return (gray_to_binary(gray, STROBE_BITS - FINE_BITS) << FINE_BITS) | fine


def subcircuit_ports(text, cell):
    """Port names of a subcircuit, in order."""
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise ReadbackError(f"no subcircuit {cell}")


def bus_nets(instance, ports, prefix, width):
    """Nets that an instance line ties to ports prefix0..prefix(width-1), bit 0 first."""
    words = instance.split()
    if len(words) != len(ports) + 2:
        raise ReadbackError(f"{words[0]}: {len(words) - 2} nets for {len(ports)} ports")
    nets = dict(zip(ports, words[1:]))
    missing = [f"{prefix}{bit}" for bit in range(width) if f"{prefix}{bit}" not in nets]
    if missing:
        raise ReadbackError(f"{words[0]}: no port " + ", ".join(missing))
    return [nets[f"{prefix}{bit}"] for bit in range(width)]


def differing_bits(asked, read, width):
    """Bits that differ between two codes; every bit counts when the read code is undecided."""
    if not 0 <= asked < 2 ** width:
        raise ReadbackError(f"code {asked} does not fit {width} bits")
    if read is None:
        return width
    return bin((asked ^ read) & (2 ** width - 1)).count("1")


def compare_buses(buses, final, vdd):
    """Codes read back and the bits that differ from the codes asked for.

    buses maps a name to (asked, probes, strobe) where probes are bit 0 first and strobe
    marks the register whose coarse bits are Gray-coded. final maps each probe to its
    level at the end of the run.
    """
    if not buses:
        raise ReadbackError("no bus to read back")
    read, errors = {}, 0
    for name, (asked, probes, strobe) in buses.items():
        missing = [probe for probe in probes if probe not in final]
        if missing:
            raise ReadbackError(f"{name}: no final level for " + ", ".join(missing))
        volts = [final[probe] for probe in probes]
        read[name] = strobe_code(volts, vdd) if strobe else binary_code(volts, vdd)
        errors += differing_bits(asked, read[name], len(probes))
    return read, errors


def line_code(volts, complements, vdd):
    """The code that the line uses, from its selects and fine lines (LINE_NETS order) and the fine
    lines' complements; None unless exactly one select is high, every level is decided and each
    complement is the opposite of its fine line."""
    if len(volts) != len(LINE_NETS) or len(complements) != FINE_BITS:
        raise ReadbackError(f"{len(volts)} select and fine line levels and {len(complements)} complements, "
                            f"{len(LINE_NETS)} and {FINE_BITS} expected")
    levels = [logic_level(level, vdd) for level in list(volts) + list(complements)][len(volts):]
    try:
        code = measure_dqs.line_code([float(level) for level in volts], vdd)
    except ValueError:
        return None
    fine = [(code >> bit) & 1 for bit in range(FINE_BITS)]
    if any(level is None or level == bit for level, bit in zip(levels, fine)):
        return None
    return code


def compare_line(register, volts, complements, vdd):
    """The line's code and the bits in which it differs from the register's; every bit counts when
    either cannot be read."""
    line = line_code(volts, complements, vdd)
    if register is None or line is None:
        return line, STROBE_BITS
    return line, differing_bits(register, line, STROBE_BITS)
