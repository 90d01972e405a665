# Code read-back tests

import pytest

from newel.readback import (ReadbackError, binary_code, bus_nets, compare_buses, differing_bits,
                            gray_to_binary, strobe_code, subcircuit_ports)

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
