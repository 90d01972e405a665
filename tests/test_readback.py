# Code read-back tests

import pytest

from newel.readback import (ReadbackError, binary_code, bus_nets, compare_buses, compare_line, differing_bits,
                            gray_to_binary, line_code, strobe_code, subcircuit_ports)

VDD = 1.8


def register_levels(code):
    """cb0..cb6 for a code: fine bits in binary, coarse bits in Gray, as the register holds them."""
    coarse = code >> 3
    gray = coarse ^ (coarse >> 1)
    bits = [(code >> bit) & 1 for bit in range(3)] + [(gray >> bit) & 1 for bit in range(4)]
    return [VDD * bit for bit in bits]


def test_gray_decoding_of_every_coarse_code():
    print("readback: Gray decoding of the 16 coarse codes")
    for coarse in range(16):
        assert gray_to_binary(coarse ^ (coarse >> 1), 4) == coarse


def test_register_code_73():
    # 73 is coarse 9 (Gray 1101) and fine 1
    levels = [VDD, 0, 0, VDD, 0, VDD, VDD]
    assert strobe_code(levels, VDD) == 73
    assert register_levels(73) == levels


def test_every_register_code_round_trips():
    for code in range(128):
        assert strobe_code(register_levels(code), VDD) == code


def test_coarse_bits_read_as_binary_would_be_wrong():
    # Coarse 2 is Gray 0011: read as plain binary it would be coarse 3
    assert strobe_code(register_levels(16), VDD) == 16
    assert binary_code(register_levels(16), VDD) == 24


def test_undecided_bit_gives_no_code():
    levels = register_levels(5)
    levels[4] = VDD / 2
    assert strobe_code(levels, VDD) is None
    assert differing_bits(5, None, 7) == 7


def test_wrong_bit_count_and_garbage_fail():
    with pytest.raises(ReadbackError):
        strobe_code(register_levels(5)[:6], VDD)
    with pytest.raises(ReadbackError):
        binary_code([float("nan"), 0.0], VDD)
    with pytest.raises(ReadbackError):
        binary_code([], VDD)


def test_binary_bus_bit_order():
    # Bit 0 first: levels 1,1,0,0,0,0 are code 3, not 48
    assert binary_code([VDD, VDD, 0, 0, 0, 0], VDD) == 3
    assert binary_code([0, 0, 0, 0, VDD, VDD], VDD) == 48


def test_differing_bits_counts_each_way():
    assert differing_bits(0b101010, 0b101010, 6) == 0
    assert differing_bits(0b101010, 0b010101, 6) == 6
    assert differing_bits(0b000001, 0b000011, 6) == 1
    assert differing_bits(0b000011, 0b000001, 6) == 1
    with pytest.raises(ReadbackError):
        differing_bits(64, 0, 6)


def test_bus_nets_follow_the_port_order():
    ports = subcircuit_ports(".subckt block d code5 code4 code3 code2 code1 code0 out vdd vss\n.ends", "block")
    instance = "xblock in c5 c4 c3 c2 c1 c0 out vdd 0 block"
    assert bus_nets(instance, ports, "code", 6) == ["c0", "c1", "c2", "c3", "c4", "c5"]
    with pytest.raises(ReadbackError):
        bus_nets("xblock in c5 c4 out vdd 0 block", ports, "code", 6)
    with pytest.raises(ReadbackError):
        bus_nets(instance, ports, "trim", 6)
    with pytest.raises(ReadbackError):
        subcircuit_ports(".subckt other a b\n.ends", "block")


def test_compare_buses_counts_every_differing_bit():
    print("readback: one wrong strobe bit and one undecided driver bit")
    final = {f"v(xdelay.cb{bit})": level for bit, level in enumerate(register_levels(73))}
    final.update({f"v(cpu{bit})": VDD * ((27 >> bit) & 1) for bit in range(6)})
    buses = {"strobe": (73, [f"v(xdelay.cb{bit})" for bit in range(7)], True),
             "pullup": (27, [f"v(cpu{bit})" for bit in range(6)], False)}
    read, errors = compare_buses(buses, final, VDD)
    assert read == {"strobe": 73, "pullup": 27} and errors == 0

    # Coarse 9 (Gray 1101) read back as 13 (Gray 1011)
    final["v(xdelay.cb4)"] = VDD
    final["v(xdelay.cb5)"] = 0.0
    final["v(cpu2)"] = 0.5 * VDD
    read, errors = compare_buses(buses, final, VDD)
    assert read["strobe"] == 8 * 13 + 1
    assert read["pullup"] is None
    assert errors == differing_bits(73, 105, 7) + 6


def test_compare_buses_missing_probe_fails():
    with pytest.raises(ReadbackError):
        compare_buses({"vref": (21, ["v(vref0)"], False)}, {}, VDD)
    with pytest.raises(ReadbackError):
        compare_buses({}, {}, VDD)


def line_levels(code):
    """sel0..sel15, fine0..fine2 and fineb0..fineb2 for a code: one select high, fine bits in binary."""
    tap, fine = divmod(code, 8)
    selects = [VDD * (index == tap) for index in range(16)]
    lines = [VDD * ((fine >> bit) & 1) for bit in range(3)]
    return selects + lines, [VDD - level for level in lines]


def test_line_reads_every_code():
    print("readback: every code from the tap selects and fine lines")
    for code in range(128):
        assert line_code(*line_levels(code), VDD) == code


def test_line_code_45_levels():
    # 45 is tap 5 with fine 5: sel5, fine0 and fine2 high, fineb1 high
    volts, complements = line_levels(45)
    assert [index for index, level in enumerate(volts[:16]) if level] == [5]
    assert volts[16:] == [VDD, 0, VDD] and complements == [0, VDD, 0]


def test_line_needs_exactly_one_select():
    print("readback: no select or two selects high give no code")
    volts, complements = line_levels(45)
    volts[5] = 0.0
    assert line_code(volts, complements, VDD) is None
    volts[5] = volts[12] = VDD
    assert line_code(volts, complements, VDD) is None


def test_line_complement_must_oppose_its_line():
    volts, complements = line_levels(45)
    complements[1] = 0.0
    assert line_code(volts, complements, VDD) is None
    volts, complements = line_levels(45)
    complements[2] = 0.5 * VDD
    assert line_code(volts, complements, VDD) is None


def test_line_against_register_both_ways():
    print("readback: a line one fine step off the register counts one bit, either way")
    assert compare_line(45, *line_levels(45), VDD) == (45, 0)
    assert compare_line(45, *line_levels(44), VDD) == (44, 1)
    assert compare_line(44, *line_levels(45), VDD) == (45, 1)

    # Tap 5 against tap 6 is bits 3 and 4
    assert compare_line(45, *line_levels(53), VDD) == (53, 2)
    assert compare_line(None, *line_levels(45), VDD) == (45, 7)
    volts, complements = line_levels(45)
    volts[7] = VDD
    assert compare_line(45, volts, complements, VDD) == (None, 7)


def test_line_missing_or_garbled_levels_fail():
    volts, complements = line_levels(45)
    with pytest.raises(ReadbackError):
        line_code(volts[:18], complements, VDD)
    with pytest.raises(ReadbackError):
        line_code(volts, complements[:2], VDD)
    volts[16] = float("nan")
    with pytest.raises(ReadbackError):
        line_code(volts, complements, VDD)
