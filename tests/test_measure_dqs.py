# Strobe path measurement tests

import math

import pytest

from newel import measure_dqs as dqs

VDD = 1.8


def register_volts(code):
    """cb0..cb6 levels for a code: fine bits in binary, coarse bits in Gray."""
    coarse = code >> 3
    gray = coarse ^ (coarse >> 1)
    bits = (code & 7) | (gray << 3)
    return [VDD if (bits >> bit) & 1 else 0.0 for bit in range(7)]


def line_volts(code):
    """sel0..sel15 and fine0..fine2 levels for a code: one select high, the fine bits in binary."""
    tap, fine = divmod(code, 8)
    selects = [VDD if index == tap else 0.0 for index in range(16)]
    return selects + [VDD if (fine >> bit) & 1 else 0.0 for bit in range(3)]


def test_line_reads_every_code():
    print("line read-back: all 128 codes from the selects and unit lines")
    for code in range(128):
        assert dqs.line_code(line_volts(code), VDD) == code


@pytest.mark.parametrize("position, level, message", [
    (5, 0.0, "0 tap selects"),
    (9, VDD, "2 tap selects"),
    (17, 0.9, "fine1 at 0.900 V"),
    (3, None, "sel3 was not read"),
])
def test_line_read_back_fails_on_a_bad_level(position, level, message):
    volts = line_volts(45)
    volts[position] = level
    with pytest.raises(ValueError, match=message):
        dqs.line_code(volts, VDD)


def test_line_read_back_short_fails():
    with pytest.raises(ValueError, match="expected 19"):
        dqs.line_code(line_volts(45)[:18], VDD)


def test_register_reads_every_code():
    print("read-back: all 128 codes through the Gray coarse bits")
    for code in range(128):
        assert dqs.register_code(register_volts(code), VDD) == code


def test_register_gray_is_not_binary():
    # Coarse 2 is Gray 011: binary reading of cb3..cb6 would give 3
    volts = [0.0, 0.0, 0.0, VDD, VDD, 0.0, 0.0]
    assert dqs.register_code(volts, VDD) == 16


def test_register_level_between_rails_fails():
    volts = register_volts(45)
    volts[4] = 0.9
    with pytest.raises(ValueError):
        dqs.register_code(volts, VDD)


def test_register_missing_or_short_fails():
    with pytest.raises(ValueError):
        dqs.register_code(register_volts(3)[:6], VDD)
    volts = register_volts(3)
    volts[0] = None
    with pytest.raises(ValueError):
        dqs.register_code(volts, VDD)


def deck_figures(codes, rise_ps, fall_ps, read=None, before_rise_ps=None, before_fall_ps=None):
    """What one codes deck would print for the given delays, input rise at 2.0 ns.

    The register takes each code 1.8 ns after its load rises. The timed rise is the fifth
    after that, and the edges before the timed ones carry before_rise_ps and before_fall_ps.
    """
    period = 1e-9
    before_rise_ps = before_rise_ps or rise_ps
    before_fall_ps = before_fall_ps or fall_ps
    figures = {"in_rise": 2.0e-9, "in_fall": 2.5e-9}
    starts = dqs.slot_starts(len(codes) + 1)[1:]
    for index, code in enumerate(codes):
        taken = (starts[index] + 1.8) * 1e-9
        first = 2.0e-9 + rise_ps[index] * 1e-12
        first += math.ceil((taken - first) / period) * period
        rise = first + (dqs.SETTLED_EDGE - 1) * period
        fall = rise + period / 2 + (fall_ps[index] - rise_ps[index]) * 1e-12
        figures[f"taken{index}"] = taken
        figures[f"rise{index}"] = rise
        figures[f"fall{index}"] = fall
        figures[f"before_rise{index}"] = rise - period + (before_rise_ps[index] - rise_ps[index]) * 1e-12
        figures[f"before_fall{index}"] = fall - period + (before_fall_ps[index] - fall_ps[index]) * 1e-12
        volts = line_volts(code if read is None else read[index])
        for position, level in enumerate(volts):
            figures[f"read{index}_{position}"] = level
    return figures


def test_deck_delays_known_answer():
    print("deck delays: 400 ps and up, falls 10 ps faster")
    codes = [0, 1, 2]
    rise = [400.0, 412.0, 425.0]
    fall = [390.0, 402.0, 415.0]
    got_rise, got_fall = dqs.deck_delays(deck_figures(codes, rise, fall), codes, VDD)
    assert got_rise == pytest.approx(rise, abs=1e-6)
    assert got_fall == pytest.approx(fall, abs=1e-6)


def test_deck_delays_past_a_period_unwrap_from_the_previous_deck():
    codes = [120, 121]
    rise = [1580.0, 1592.0]
    fall = [1570.0, 1585.0]
    got_rise, got_fall = dqs.deck_delays(deck_figures(codes, rise, fall), codes, VDD, previous=1570.0)
    assert got_rise == pytest.approx(rise, abs=1e-6)
    assert got_fall == pytest.approx(fall, abs=1e-6)


def test_deck_delays_wrong_read_back_fails():
    codes = [8, 9]
    figures = deck_figures(codes, [500.0, 510.0], [500.0, 510.0], read=[8, 17])
    with pytest.raises(ValueError, match="line uses 17"):
        dqs.deck_delays(figures, codes, VDD)


def test_deck_delays_take_the_later_edge_of_a_settled_pair():
    print("settle: edges 0.8 ps apart pass, and the timed edge is the later one")
    codes = [8, 9]
    rise = [500.0, 510.0]
    fall = [495.0, 506.0]
    for moved in (0.8, -0.8):
        figures = deck_figures(codes, rise, fall, before_rise_ps=[500.0, 510.0 + moved],
                               before_fall_ps=[495.0 - moved, 506.0])
        got_rise, got_fall = dqs.deck_delays(figures, codes, VDD)
        assert got_rise == pytest.approx(rise, abs=1e-6)
        assert got_fall == pytest.approx(fall, abs=1e-6)


def test_deck_delays_unsettled_pair_fails_on_either_edge_and_order():
    print("settle: a pair 1.5 ps apart fails, on rising or falling edges, early or late")
    codes = [8, 9]
    rise = [500.0, 510.0]
    fall = [495.0, 506.0]
    for moved in (1.5, -1.5):
        figures = deck_figures(codes, rise, fall, before_rise_ps=[500.0, 510.0 + moved])
        with pytest.raises(ValueError, match="code 9: not settled, rising"):
            dqs.deck_delays(figures, codes, VDD)
        figures = deck_figures(codes, rise, fall, before_fall_ps=[495.0 + moved, 506.0])
        with pytest.raises(ValueError, match="code 8: not settled, falling"):
            dqs.deck_delays(figures, codes, VDD)


def test_deck_delays_missing_measure_fails():
    codes = [8, 9]
    for name in ("before_fall1", "rise0", "taken1", "in_fall"):
        figures = deck_figures(codes, [500.0, 510.0], [500.0, 510.0])
        del figures[name]
        with pytest.raises(ValueError, match=name):
            dqs.deck_delays(figures, codes, VDD)
    figures = deck_figures(codes, [500.0, 510.0], [500.0, 510.0])
    figures["before_rise1"] = float("nan")
    with pytest.raises(ValueError, match="before_rise1"):
        dqs.deck_delays(figures, codes, VDD)


def test_deck_delays_edges_out_of_order_fail():
    codes = [8]
    figures = deck_figures(codes, [500.0], [500.0])
    figures["rise0"] = figures["taken0"] - 0.4e-9
    with pytest.raises(ValueError, match="out of order"):
        dqs.deck_delays(figures, codes, VDD)
    figures = deck_figures(codes, [500.0], [500.0])
    figures["before_rise0"], figures["rise0"] = figures["rise0"], figures["before_rise0"]
    with pytest.raises(ValueError, match="out of order"):
        dqs.deck_delays(figures, codes, VDD)


def test_deck_delays_fall_after_the_next_code_is_taken_fails():
    codes = [8, 9]
    figures = deck_figures(codes, [500.0, 510.0], [500.0, 510.0])
    dqs.deck_delays(figures, codes, VDD)
    shift = figures["taken1"] + 0.1e-9 - figures["fall0"]
    for name in ("before_rise0", "rise0", "before_fall0", "fall0"):
        figures[name] += shift
    with pytest.raises(ValueError, match="code 8: the register took the next code"):
        dqs.deck_delays(figures, codes, VDD)


def test_codes_deck_times_the_fifth_rise_after_sync2(monkeypatch):
    print("codes deck: edges counted from sync2, read-back at the timed fall, only the probes kept")
    for key, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"),
                       ("SIGNOFF_TEMP", "25")):
        monkeypatch.setenv(key, value)
    (name, title, body, need), codes = dqs.codes_job("dqs_test", "test deck", [16, 17])
    lines = body.splitlines()
    assert codes == [16, 17]
    assert "meas tran taken1 when v(xline.sync2)=0.9 rise=1 td=13.8000n" in lines
    assert "meas tran rise1 when v(out)=0.9 rise=5 td=$&after_taken1" in lines
    assert "meas tran before_rise1 when v(out)=0.9 rise=4 td=$&after_taken1" in lines
    assert "meas tran fall1 when v(out)=0.9 fall=1 td=$&after_rise1" in lines
    assert "meas tran before_fall1 when v(out)=0.9 fall=1 td=$&after_before_rise1" in lines
    assert "meas tran read1_0 find v(xline.sel0) at=$&at_fall1" in lines
    assert "meas tran read1_18 find v(xline.fine2) at=$&at_fall1" in lines
    save = [line for line in lines if line.startswith("save ")]
    assert save == ["save in out xline.sync2 " + " ".join(f"xline.sel{tap}" for tap in range(16))
                    + " xline.fine0 xline.fine1 xline.fine2"]
    assert lines.index(save[0]) < lines.index("run")
    assert ".tran 10p 22.000n" in lines
    assert {"before_rise0", "before_fall1", "fall1", "read1_0", "taken0"} <= set(need)
    assert len(need) == 2 + 2 * (5 + 19)


def ramp(step, count=128, start=400.0):
    return [start + step * code for code in range(count)]


def test_table_figures_known_answer():
    rise = ramp(10.0)
    fall = ramp(10.0, start=395.0)
    figures = dqs.table_figures(rise, fall)
    assert figures["dqs_delay_step_ps"] == pytest.approx(10.0)
    assert figures["dqs_delay_min_step_ps"] == pytest.approx(10.0)
    assert figures["dqs_delay_range_ps"] == pytest.approx(1270.0)
    assert figures["dqs_rise_minus_fall_worst_ps"] == pytest.approx(5.0)


def test_table_steps_come_from_both_edges_in_either_order():
    print("table: a bad step on one edge is found whichever edge holds it")
    even = ramp(10.0)
    bad = list(even)
    bad[64] -= 12.0
    for rise, fall in ((bad, even), (even, bad)):
        figures = dqs.table_figures(rise, fall)
        assert figures["dqs_delay_min_step_ps"] == pytest.approx(-2.0)
        assert figures["dqs_delay_step_ps"] == pytest.approx(22.0)
        assert abs(figures["dqs_rise_minus_fall_worst_ps"]) == pytest.approx(12.0)
    assert dqs.table_figures(bad, even)["dqs_rise_minus_fall_worst_ps"] == pytest.approx(-12.0)
    assert dqs.table_figures(even, bad)["dqs_rise_minus_fall_worst_ps"] == pytest.approx(12.0)


def test_table_range_takes_the_shorter_edge():
    assert dqs.table_figures(ramp(10.0), ramp(8.0))["dqs_delay_range_ps"] == pytest.approx(1016.0)
    assert dqs.table_figures(ramp(8.0), ramp(10.0))["dqs_delay_range_ps"] == pytest.approx(1016.0)


def test_table_short_or_missing_fails():
    with pytest.raises(ValueError):
        dqs.table_figures(ramp(10.0, 127), ramp(10.0))
    holed = ramp(10.0)
    holed[5] = float("nan")
    with pytest.raises(ValueError):
        dqs.table_figures(ramp(10.0), holed)


def line_table(tap_ps, fine_ps):
    return [tap_ps * (code // 8) + fine_ps * (code % 8) for code in range(128)]


def test_tap_ratio_known_answer():
    table = line_table(100.0, 12.5)
    figures = dqs.tap_ratio_figures(table, table)
    assert figures["dqs_tap_ratio_min"] == pytest.approx(100.0 / 87.5)
    assert figures["dqs_tap_ratio_max"] == pytest.approx(100.0 / 87.5)


def test_tap_ratio_worst_tap_on_either_edge():
    wide = line_table(100.0, 12.5)
    narrow = line_table(100.0, 14.0)
    for rise, fall in ((wide, narrow), (narrow, wide)):
        figures = dqs.tap_ratio_figures(rise, fall)
        assert figures["dqs_tap_ratio_min"] == pytest.approx(100.0 / 98.0)
        assert figures["dqs_tap_ratio_max"] == pytest.approx(100.0 / 87.5)


def test_fine_window_margin_inside():
    print("fine window: F = 91 ps against 100 ps taps lies 9 ps inside the window of 75 to 100 ps")
    table = line_table(100.0, 13.0)
    assert dqs.tap_ratio_figures(table, table)["dqs_fine_window_margin_ps"] == pytest.approx(9.0)
    table = line_table(100.0, 11.0)
    assert dqs.tap_ratio_figures(table, table)["dqs_fine_window_margin_ps"] == pytest.approx(2.0)


def test_fine_window_missed_on_each_side():
    too_wide = line_table(100.0, 15.0)
    assert dqs.tap_ratio_figures(too_wide, too_wide)["dqs_fine_window_margin_ps"] == pytest.approx(-5.0)
    too_narrow = line_table(100.0, 10.0)
    assert dqs.tap_ratio_figures(too_narrow, too_narrow)["dqs_fine_window_margin_ps"] == pytest.approx(-5.0)


def test_fine_window_takes_the_extreme_taps():
    print("fine window: one 130 ps tap raises the lower bound to 105 ps")
    table = line_table(100.0, 13.0)
    long_tap = [value + (30.0 if code >= 48 else 0.0) for code, value in enumerate(table)]
    assert dqs.tap_ratio_figures(long_tap, long_tap)["dqs_fine_window_margin_ps"] == pytest.approx(-14.0)

    # The last tap has no step of its own, but its fine range counts
    wide_last = table[:120] + [table[120] + 15.0 * fine for fine in range(8)]
    assert dqs.tap_ratio_figures(wide_last, wide_last)["dqs_fine_window_margin_ps"] == pytest.approx(-5.0)


def test_fine_window_worst_edge_in_either_order():
    inside = line_table(100.0, 13.0)
    outside = line_table(100.0, 15.0)
    for rise, fall in ((inside, outside), (outside, inside)):
        assert dqs.tap_ratio_figures(rise, fall)["dqs_fine_window_margin_ps"] == pytest.approx(-5.0)


def test_fine_window_edges_are_not_mixed():
    # Each edge is inside its own window, though the rising taps lie outside the falling window
    rise = line_table(100.0, 13.0)
    fall = line_table(80.0, 10.0)
    assert dqs.tap_ratio_figures(rise, fall)["dqs_fine_window_margin_ps"] == pytest.approx(9.0)


def test_tap_lines_one_a_tap():
    lines = dqs.tap_lines(line_table(100.0, 12.5), line_table(98.0, 12.0))
    assert len(lines) == 17
    assert lines[1].split() == ["0", "100.0", "87.5", "1.143", "98.0", "84.0", "1.167"]
    assert lines[16].split() == ["15", "87.5", "84.0"]


def reduced_of(rise, fall, tap=0):
    return {
        "tap_rise_ps": [rise[8 * k] for k in range(16)],
        "tap_fall_ps": [fall[8 * k] for k in range(16)],
        "fine_rise_ps": rise[8 * tap:8 * tap + 8],
        "fine_fall_ps": fall[8 * tap:8 * tap + 8],
    }


def test_expand_reduced_rebuilds_a_separable_table():
    rise = [400.0 + value for value in line_table(100.0, 12.0)]
    fall = [390.0 + value for value in line_table(98.0, 11.5)]
    figures = dqs.expand_reduced(reduced_of(rise, fall))
    assert figures["dqs_delay_rise_ps"] == pytest.approx(rise)
    assert figures["dqs_delay_fall_ps"] == pytest.approx(fall)
    assert dqs.reduced_error_ps({"dqs_delay_rise_ps": rise, "dqs_delay_fall_ps": fall},
                                reduced_of(rise, fall)) == pytest.approx(0.0, abs=1e-9)


def test_reduced_error_on_either_edge():
    print("reduced error: a 3 ps bump in tap 9 is found on whichever edge holds it")
    even = [400.0 + value for value in line_table(100.0, 12.0)]
    bumped = list(even)
    bumped[75] += 3.0
    for rise, fall in ((bumped, even), (even, bumped)):
        full = {"dqs_delay_rise_ps": rise, "dqs_delay_fall_ps": fall}
        assert dqs.reduced_error_ps(full, reduced_of(even, even)) == pytest.approx(3.0)


def test_reduced_from_table_takes_the_lane_codes():
    print("reduced description from a table: taps at fine 0 and tap 0's fine codes, each edge its own")
    rise = [400.0 + value for value in line_table(100.0, 12.0)]
    fall = [390.0 + value for value in line_table(98.0, 11.5)]
    rise[75] += 3.0
    reduced = dqs.reduced_from_table({"dqs_delay_rise_ps": rise, "dqs_delay_fall_ps": fall})
    assert reduced == reduced_of(rise, fall)
    assert dqs.reduced_error_ps({"dqs_delay_rise_ps": rise, "dqs_delay_fall_ps": fall}, reduced) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        dqs.reduced_from_table({"dqs_delay_rise_ps": rise[:127], "dqs_delay_fall_ps": fall})
    with pytest.raises(ValueError):
        dqs.reduced_from_table({"dqs_delay_rise_ps": rise})


def test_reduced_wrong_counts_fail():
    even = [400.0 + value for value in line_table(100.0, 12.0)]
    reduced = reduced_of(even, even)
    reduced["fine_fall_ps"] = reduced["fine_fall_ps"][:7]
    with pytest.raises(ValueError):
        dqs.expand_reduced(reduced)
    with pytest.raises(ValueError):
        dqs.reduced_error_ps({"dqs_delay_rise_ps": even[:100], "dqs_delay_fall_ps": even}, reduced_of(even, even))


def tree_raw(clk_rise, clk_fall, clkb_rise, clkb_fall):
    figures = {}
    for pair in range(8):
        figures[f"clk_rise{pair}"] = clk_rise * 1e-12
        figures[f"clk_fall{pair}"] = clk_fall * 1e-12
        figures[f"clkb_rise{pair}"] = clkb_rise * 1e-12
        figures[f"clkb_fall{pair}"] = clkb_fall * 1e-12
    return figures


def test_tree_figures_known_answer():
    figures = dqs.tree_figures(tree_raw(300.0, 290.0, 310.0, 295.0))
    assert figures["dqs_tree_ps"] == pytest.approx(300.0)
    assert figures["dqs_tree_complement_ps"] == pytest.approx(310.0)
    assert figures["dqs_tree_rise_fall_skew_ps"] == pytest.approx(15.0)
    assert figures["dqs_tree_true_complement_skew_ps"] == pytest.approx(20.0)
    assert figures["dqs_tree_duty_error_ps"] == pytest.approx(10.0)


def test_tree_true_and_complement_not_swapped():
    figures = dqs.tree_figures(tree_raw(300.0, 300.0, 340.0, 300.0))
    assert figures["dqs_tree_ps"] == pytest.approx(300.0)
    assert figures["dqs_tree_complement_ps"] == pytest.approx(340.0)


def test_tree_missing_pair_fails():
    raw = tree_raw(300.0, 300.0, 300.0, 300.0)
    del raw["clkb_fall5"]
    with pytest.raises(KeyError):
        dqs.tree_figures(raw)


def test_receiver_rise_is_the_path_delay():
    figures = dqs.receiver_figures({"receiver_rise": 110e-12, "receiver_fall": 104e-12})
    assert figures["dqs_receiver_ps"] == pytest.approx(110.0)
    assert figures["dqs_receiver_fall_ps"] == pytest.approx(104.0)
    assert figures["dqs_receiver_duty_error_ps"] == pytest.approx(6.0)


def test_duty_stack():
    line = {"dqs_rise_minus_fall_worst_ps": -12.0, "dqs_delay_rise_ps": [500.0] + [600.0] * 127}
    path = {"dqs_tree_true_complement_skew_ps": 5.0, "dqs_tree_duty_error_ps": 9.0,
            "dqs_receiver_duty_error_ps": 6.0}
    assert dqs.duty_stack_ps(line, path) == pytest.approx(27.0)
    path["dqs_tree_duty_error_ps"] = 1.0
    assert dqs.duty_stack_ps(line, path) == pytest.approx(23.0)


def test_code_zero_path_and_its_parts():
    print("code-0 path: receiver, line and tree on rising edges, adding up exactly")
    line = {"dqs_delay_rise_ps": [500.123] + [600.0] * 127, "dqs_delay_fall_ps": [520.0] * 128}
    path = {"dqs_receiver_ps": 140.456, "dqs_receiver_fall_ps": 130.0, "dqs_tree_ps": 350.789,
            "dqs_tree_complement_ps": 360.0}
    figures = dqs.code_zero_path_figures(line, path)
    assert figures == {"dqs_code_zero_receiver_ps": 140.46, "dqs_code_zero_line_ps": 500.12,
                       "dqs_code_zero_tree_ps": 350.79, "dqs_code_zero_path_ps": 991.37}
    parts = [figures[f"dqs_code_zero_{part}_ps"] for part in ("receiver", "line", "tree")]
    assert f"{sum(parts):.6g}" == f"{figures['dqs_code_zero_path_ps']:.6g}"
    del path["dqs_tree_ps"]
    with pytest.raises(KeyError):
        dqs.code_zero_path_figures(line, path)


def test_line_nets_found_in_the_schematic_and_missing_in_a_netlist_without_them():
    schematic = (dqs.spice.SPICE / "dqs_delay_line.spice").read_text()
    assert dqs.missing_line_nets(schematic) == []
    flat = ".subckt dqs_delay_line in out vdd vss\nxm1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    assert dqs.missing_line_nets(flat) == dqs.LINE_NETS
    with pytest.raises(dqs.spice.SimulationError):
        dqs.missing_line_nets(".subckt other a b\n.ends\n")


def test_receiver_load_takes_the_line_wires_from_its_netlist():
    print("receiver load: the line's first cell with the wire loads of the netlist given")
    netlist = (".subckt dqs_delay_line in code6 code5 code4 code3 code2 code1 code0 load out vdd vss\n"
               "xtap0 in mid0 tap0 vdd vss dqs_delay_tap\n"
               "cwire_tap0 tap0 vss 7.5f\ncwire_in in vss 1.25f\ncwire_mid0 mid0 vss 2.75f\n"
               "cwire_mid1 mid1 vss 9f\n.ends\n")
    load = dqs.line_input_load(netlist)
    assert "cwire_in out 0 1.25f" in load
    assert "cwire_mid0 mid0 0 2.75f" in load
    assert "cwire_tap0 tap0 0 7.5f" in load
    assert "9f" not in load
    assert "xcell0 out mid0 tap0 vdd 0 dqs_delay_tap" in load
    schematic = dqs.line_input_load((dqs.spice.SPICE / "dqs_delay_line.spice").read_text())
    assert schematic.count("cwire_") == 3


def test_receiver_load_without_a_line_wire_fails():
    netlist = ".subckt dqs_delay_line in out vdd vss\ncwire_in in vss 1f\ncwire_tap0 tap0 vss 3f\n.ends\n"
    with pytest.raises(dqs.spice.SimulationError, match="mid0"):
        dqs.line_input_load(netlist)


def test_receiver_load_is_the_whole_line_when_drawn():
    print("receiver load: an extracted line, with no estimated wire, loads the receiver whole")
    netlist = (".subckt dqs_delay_line in code6 code5 code4 code3 code2 code1 code0 load out vdd vss\n"
               "X0 mid0 in vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15\n"
               "Cw0 in vss 4.1e-15\nCw1 in mid0 2e-16\n.ends dqs_delay_line\n")
    load = dqs.line_input_load(netlist)
    assert "xline out 0 0 0 0 0 0 0 0 line_out vdd 0 dqs_delay_line" in load
    assert "bench_tree_root" in load and "dqs_delay_tap" not in load
