#!/usr/bin/env python3
# Strobe pulse minimum at the slicers

import math
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from newel import bits, measure_dqs, measure_slicer, spice  # noqa: E402

HALF_PERIOD_PS = measure_dqs.PERIOD_PS / 2
EDGE_PS = 60.0
FIRST_EDGE_NS = 1.0
EDGES = 48
RESET_RELEASE_NS = 4.25

# The phase that ends at edge SHORT_LOW is a low one, at SHORT_HIGH a high one. Every later
# edge comes that much earlier, as after a downward move of the delay line.
SHORT_LOW = 26
SHORT_HIGH = 27

# Source phases tried, longest first
STEPS_PS = [400.0, 350.0, 325.0, 300.0, 275.0, 250.0]

# Added to the shortest phase that works, which lies one step (36 to 44 ps at clk0 at ss) above one
# that fails, and covers the tree's drawn wiring
MARGIN_PS = 50.0

# The slicers decide on the input at which their decision time is specified, with trim at mid-range
OVERDRIVE_V = 0.020
TRIM_CODE = 32

# The line's output stage as the source, and the deserializer's loads as in its own bench
BENCH_CELLS = """
.subckt pulse_bench_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt pulse_bench_line_output a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
.ends

.subckt pulse_bench_gate a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
"""


def say(text):
    print(f"pulse: {text}", flush=True)


def edge_times_ns(short_edge=None, phase_ps=HALF_PERIOD_PS):
    """Strobe edges at the source, rising first; from short_edge on, every edge comes earlier."""
    shift = (HALF_PERIOD_PS - phase_ps) / 1000.0 if short_edge is not None else 0.0
    return [FIRST_EDGE_NS + index * HALF_PERIOD_PS / 1000.0 - (shift if short_edge is not None and index >= short_edge else 0.0)
            for index in range(EDGES)]


def stream(short_edge):
    """One bit a strobe edge, PRBS7. Across the short phase each slicer decides the opposite of its
    last bit, while the input itself holds, so only the clock phase is short and not the data."""
    sent = bits.prbs7(EDGES, seed=0x35)
    if short_edge is not None:
        for offset, value in ((-2, 1), (-1, 0), (0, 0), (1, 1)):
            sent[short_edge + offset] = value
    return sent


def strobe_source(edges_ns, vdd):
    points = ["0 0"]
    level = 0.0
    for index, edge in enumerate(edges_ns):
        new = vdd if index % 2 == 0 else 0.0
        points += [f"{edge - EDGE_PS / 2000.0:.4f}n {level}", f"{edge + EDGE_PS / 2000.0:.4f}n {new}"]
        level = new
    return [f"vstrobe strobe_source 0 pwl({' '.join(points)})",
            "xstrobe1 strobe_source strobe_inverted vdd 0 pulse_bench_inverter",
            "xstrobe2 strobe_inverted strobe vdd 0 pulse_bench_line_output",
            "* the line's output wire",
            "cwire_strobe strobe 0 1.6f"]


def data_source(edges_ns, sent, delay_ns, vref, vdd):
    """Slicer input through the input switch's 150 ohm, each bit centred on its strobe edge at the slicers."""
    points = []
    level = None
    for index, bit in enumerate(sent):
        value = vref + (OVERDRIVE_V if bit else -OVERDRIVE_V)
        if level is None:
            points.append(f"0 {value:.4f}")
        elif value != level:
            boundary = (edges_ns[index - 1] + edges_ns[index]) / 2 + delay_ns
            points += [f"{boundary - 0.03:.4f}n {level:.4f}", f"{boundary + 0.03:.4f}n {value:.4f}"]
        level = value
    return [f"vdata data_source 0 pwl({' '.join(points)})",
            "rdata data_source slicer_in 150",
            f"vvref vref_source 0 {vref:.4f}",
            "rvref vref_source vref 500",
            "* decoupling as the Vref DAC's",
            "xvref_decouple 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=32"]


def pulse_deck(name, short_edge, phase_ps, delay_ns):
    vdd = measure_dqs.supply()
    vref = measure_slicer.lane_vref(vdd)
    edges = edge_times_ns(short_edge, phase_ps)
    sent = stream(short_edge)
    trims = " ".join(f"trim{k}" for k in reversed(range(6)))
    clocks = " ".join(f"clk{k}" for k in range(8))
    complements = " ".join(f"clkb{k}" for k in range(8))
    lines = [BENCH_CELLS, f"vdd vdd 0 {vdd}"]
    lines += strobe_source(edges, vdd)
    lines += [f"xtree strobe {clocks} {complements} vdd 0 dqs_tree"]
    lines += [f"xdummy{pair} clk{pair} clkb{pair} vdd 0 dqs_dummy_load" for pair in range(1, 8)]
    lines += data_source(edges, sent, delay_ns, vref, vdd)
    lines += measure_slicer.trim_lines(TRIM_CODE, vdd)
    lines += [f"xslicer_rise slicer_in vref clk0 {trims} d_rise d_rise_b vdd 0 rx_slicer",
              f"xslicer_fall slicer_in vref clkb0 {trims} d_fall d_fall_b vdd 0 rx_slicer",
              "xdeser d_rise d_fall clk0 clkb0 rst " + " ".join(f"q{bit}" for bit in range(8)) + " word_clk vdd 0 rx_deserializer",
              f"vrst rst_source 0 pwl(0 {vdd} {RESET_RELEASE_NS:.3f}n {vdd} {RESET_RELEASE_NS + 0.06:.3f}n 0)",
              "rrst rst_source rst 1k"]
    for bit in range(8):
        lines += [f"xload{bit} q{bit} q{bit}_load vdd 0 pulse_bench_gate", f"cwire_q{bit} q{bit} 0 5f"]
    lines += ["xload_word word_clk word_load vdd 0 pulse_bench_inverter", "cwire_word word_clk 0 20f"]

    probes = (["strobe", "clk0", "clkb0", "d_rise", "d_fall", "word_clk", "rst", "xdeser.div0", "xdeser.div1"]
              + [f"q{bit}" for bit in range(8)])
    stop = edges[-1] + 1.5
    lines += [".options klu", f".tran 5p {stop:.3f}n", ".control", "save " + " ".join(probes), "run",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata pulse.txt " + " ".join(f"v({probe})" for probe in probes),
              "quit", ".endc"]
    return (name, f"Strobe pulse {name}", "\n".join(lines), []), edges, sent


def crossings(time, volts, threshold, rising):
    found = []
    for index in range(1, len(volts)):
        before, after = volts[index - 1] - threshold, volts[index] - threshold
        if (before < 0) != (after < 0) and (after >= 0) == rising:
            found.append(time[index - 1] + (time[index] - time[index - 1]) * before / (before - after))
    return found


def level_at(time, volts, moment, vdd):
    """1 or 0 at moment; a level between the rails is an error."""
    value = float(numpy.interp(moment, time, volts))
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise ValueError(f"{value:.3f} V at {moment * 1e9:.3f} ns is neither low nor high")


def check_deck(table, edges, sent, vdd, short_edge):
    """Bits, words and the divider, all read from the circuit. Returns the figures of the deck."""
    time = table["time"]
    half = vdd / 2
    clk_rise = crossings(time, table["v(clk0)"], half, True)
    clk_fall = crossings(time, table["v(clk0)"], half, False)
    clkb_rise = crossings(time, table["v(clkb0)"], half, True)
    strobe_rise = crossings(time, table["v(strobe)"], half, True)
    if len(clk_rise) != EDGES // 2 or len(clk_fall) != EDGES // 2 or len(clkb_rise) != EDGES // 2:
        raise ValueError(f"clk0 has {len(clk_rise)} rising and {len(clk_fall)} falling edges, "
                         f"clkb0 {len(clkb_rise)} rising, against {EDGES // 2} sent")
    tree_ns = (clk_rise[2] - strobe_rise[2]) * 1e9

    # Time the shortened phase at clk0
    clock_edges = sorted(clk_rise + clk_fall)
    phases = [(later - earlier) * 1e12 for earlier, later in zip(clock_edges, clock_edges[1:])]
    short_ps = phases[short_edge - 1] if short_edge is not None else min(phases)

    # Check each decision where the deserializer takes it, half a period after its own clock edge
    errors = []
    release = RESET_RELEASE_NS * 1e-9
    for index, bit in enumerate(sent):
        if edges[index] * 1e-9 < release:
            continue
        cycle = index // 2
        if index % 2 == 0:
            takes = [edge for edge in clkb_rise if edge > clk_rise[cycle]]
            output = "v(d_rise)"
        else:
            takes = [edge for edge in clk_rise if edge > clkb_rise[cycle]]
            output = "v(d_fall)"
        if not takes:
            continue
        if level_at(time, table[output], takes[0] - 20e-12, vdd) != bit:
            errors.append(index)

    # Match the words at each rise of word_clk to the stream at one offset. The first word after
    # reset holds bits from before the strobe started, so the offset may be negative.
    word_rises = [edge for edge in crossings(time, table["v(word_clk)"], half, True) if edge > release]
    words = [[level_at(time, table[f"v(q{bit})"], edge, vdd) for bit in range(8)] for edge in word_rises]
    matched = checked = 0
    for first in range(-8 * len(words), len(sent)):
        pairs = [(word, sent[first + 8 * k:first + 8 * k + 8]) for k, word in enumerate(words)
                 if 0 <= first + 8 * k and first + 8 * k + 8 <= len(sent)]
        hits = sum(1 for word, expected in pairs if word == expected)
        if hits > matched:
            matched, checked = hits, len(pairs)

    # Read the divider and the slicer latches after the last strobe edge
    end = clkb_rise[-1] + 0.3e-9
    divider = (level_at(time, table["v(xdeser.div0)"], end, vdd), level_at(time, table["v(xdeser.div1)"], end, vdd))
    return {
        "tree_ns": tree_ns,
        "short_ps": short_ps,
        "bit_errors": len(errors),
        "first_error": errors[0] if errors else None,
        "words": len(words),
        "words_matched": matched,
        "words_checked": checked,
        "divider": divider,
        "last_rise": level_at(time, table["v(d_rise)"], end, vdd),
        "last_fall": level_at(time, table["v(d_fall)"], end, vdd),
    }


def passed(figures, sent):
    """True when every bit, every word and the divider's state are right."""
    last_rise = sent[EDGES - 2]
    last_fall = sent[EDGES - 1]
    return (figures["bit_errors"] == 0 and figures["words_checked"] >= figures["words"] - 1
            and figures["words_matched"] == figures["words_checked"] >= 3
            and figures["last_rise"] == last_rise and figures["last_fall"] == last_fall)


def run_decks(jobs):
    results = spice.simulate_many([job for job, _, _ in jobs], workers=int(os.environ.get("NEWEL_JOBS", "2")))
    return [spice.read_table(figures["_folder"] / "pulse.txt") for figures in results]


def main():
    name = spice.corner()["name"]
    vdd = measure_dqs.supply()

    # Run the reference, whose tree delay centres the data in the other decks
    say(f"reference strobe at {name}, {EDGES} edges, data {OVERDRIVE_V * 1000:.0f} mV about Vref")
    try:
        job = pulse_deck("pulse_reference", None, HALF_PERIOD_PS, 0.35)
        table = run_decks([job])[0]
        reference = check_deck(table, job[1], job[2], vdd, None)
    except (spice.SimulationError, ValueError) as error:
        say(f"reference failed: {error}")
        return 1
    if not passed(reference, job[2]):
        say(f"reference fails: {reference}")
        return 1
    divider = reference["divider"]
    delay = reference["tree_ns"]
    say(f"reference passes, tree {delay * 1000:.0f} ps, {reference['words']} words, divider {divider}")

    # Run one deck a step and polarity, each held to the reference's divider state
    jobs = []
    for polarity, short_edge in (("low", SHORT_LOW), ("high", SHORT_HIGH)):
        for phase in STEPS_PS:
            jobs.append((polarity, phase, pulse_deck(f"pulse_{polarity}_{phase:.0f}", short_edge, phase, delay)))
    say(f"{len(jobs)} decks, source phases {', '.join(f'{phase:.0f}' for phase in STEPS_PS)} ps")
    try:
        tables = run_decks([job for _, _, job in jobs])
    except spice.SimulationError as error:
        say(f"simulation failed: {error}")
        return 1

    shortest = {}
    worked = {"low": True, "high": True}
    for (polarity, phase, job), table in zip(jobs, tables):
        short_edge = SHORT_LOW if polarity == "low" else SHORT_HIGH
        try:
            figures = check_deck(table, job[1], job[2], vdd, short_edge)
            good = passed(figures, job[2]) and figures["divider"] == divider
        except ValueError as error:
            say(f"{polarity} {phase:.0f} ps: {error}")
            figures, good = None, False
        if figures:
            say(f"{polarity} phase {phase:.0f} ps at the source, {figures['short_ps']:.1f} ps at clk0: "
                f"{figures['bit_errors']} bit errors"
                + (f" (first at edge {figures['first_error'] - short_edge:+d} from the short phase)" if figures['bit_errors'] else "")
                + f", {figures['words_matched']} of {figures['words_checked']} words, "
                f"divider {figures['divider']}, {'works' if good else 'FAILS'}")
        if good and worked[polarity]:
            shortest[polarity] = figures["short_ps"]
        else:
            worked[polarity] = False

    if len(shortest) < 2:
        say("no shortened phase worked for " + " and ".join(p for p in ("low", "high") if p not in shortest))
        return 1
    minimum = {polarity: math.ceil(shortest[polarity] + MARGIN_PS) for polarity in shortest}
    print(f"strobe_shortest_low_ps = {shortest['low']:.1f}")
    print(f"strobe_shortest_high_ps = {shortest['high']:.1f}")
    print(f"strobe_minimum_low_ps = {minimum['low']}")
    print(f"strobe_minimum_high_ps = {minimum['high']}")

    # Check the minimum that the walk holds every pulse to
    held = {"low": measure_dqs.STROBE_MINIMUM_LOW_PS, "high": measure_dqs.STROBE_MINIMUM_HIGH_PS}
    ok = all(held[polarity] >= minimum[polarity] for polarity in held)
    say(f"walk minimum {held['low']:.0f} ps low and {held['high']:.0f} ps high, "
        f"{'covers' if ok else 'BELOW'} what {name} needs")
    say("PASS" if ok else "FAIL")
    return 0 if ok else 2


if __name__ == "__main__":
    sys.exit(main())
