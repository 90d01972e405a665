#!/usr/bin/env python3
# DQS delay code walk

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from newel import measure_dqs, spice  # noqa: E402

LOADS_PER_DECK = 44
SLOT_NS = 3.5

# The first code is loaded twice, because the operating point can leave sync2 high so that the
# first load is never taken. The second load may still jump from the power-up code: up to 3 ns
# to the register and 2.5 ns more through the pipelined select before the counted window opens.
REPEAT_NS = 5.0
SETTLE_NS = 7.0

# Eight load phases, in eighths of a strobe period, ordered so that a load never
# comes more than a quarter period early on the slot
PHASE_ORDER = [0, 2, 4, 6, 7, 5, 3, 1]

# Code pins change with load, as the logic drives them, or at the latest time the line allows
PINS_WITH_LOAD_NS = 0.0
PINS_LATEST_NS = 0.5

# Read-back after sync2 rises: the register once it has settled and before the next load can
# reach it, the selects and unit lines once the code's first edge has left and before the next
# code's selects can change (at least 2.05 ns between two rises of sync2 in 3.25 ns slots)
REGISTER_READ_NS = 1.0
LINE_READ_NS = 2.75
TAKEN_LATEST_NS = 3.0

# The unit lines must switch within this of the fall of bus that retimes them
FINE_LINE_LIMIT_PS = 300.0

PROBES = (["in", "clk0", "load"] + [f"code{bit}" for bit in range(7)] + ["xline.sync2", "xline.bus"]
          + [f"xline.{net}" for net in measure_dqs.REGISTER_NETS + measure_dqs.LINE_NETS]
          + [f"xline.fineb{bit}" for bit in range(measure_dqs.FINE_BITS)])


def step_walk():
    """One code at a time, 0 to 127 and back."""
    return list(range(measure_dqs.CODES)) + list(range(measure_dqs.CODES - 2, -1, -1))


def scan_walk():
    """Wake-up scan: fine codes 0 and 4 of every tap, so every other load moves a tap and the fine code together."""
    up = [tap * 8 + fine for tap in range(16) for fine in (0, 4)]
    return up + list(reversed(up[:-1]))


def bisection_walk():
    """Bisection inside a tap, the coarse code one tap at a time between taps, then down and up."""
    codes = []
    previous = None
    for tap in (2, 9, 15):
        base = tap * 8
        if previous is not None:
            codes += list(range(previous + 8, base, 8))
        codes += [base, base + 4, base + 2, base + 3, base + 1, base + 5, base + 7, base + 6, base]
        previous = base
    codes += [previous + 3 - 8 * step for step in range(16)]
    codes += [3 + 8 * step for step in range(1, 16)]
    return codes


def late_walk():
    """Every tap boundary crossed both ways with all three fine bits changing, for pins at their latest."""
    up = [0] + [code for tap in range(15) for code in (tap * 8 + 7, tap * 8 + 8)] + [127]
    return up + list(reversed(up[:-1]))


WALKS = {
    "step": (step_walk, PINS_WITH_LOAD_NS),
    "scan": (scan_walk, PINS_WITH_LOAD_NS),
    "bisection": (bisection_walk, PINS_WITH_LOAD_NS),
    "late": (late_walk, PINS_LATEST_NS),
}


def tree_with_loads(node):
    clocks = " ".join(f"clk{k}" for k in range(8))
    complements = " ".join(f"clkb{k}" for k in range(8))
    lines = [f"xtree {node} {clocks} {complements} vdd 0 dqs_tree"]
    lines += [f"xdummy{k} clk{k} clkb{k} vdd 0 dqs_dummy_load" for k in range(8)]
    return "\n".join(lines)


def code_sources(codes, starts_ns, pin_ns, vdd):
    """Code pins restored by two inverters like load, so pin_ns is the time from load to the pins."""
    lines = []
    for bit in range(7):
        points = ["0 0"]
        level = 0.0
        for code, start in zip(codes, starts_ns):
            new = vdd if (code >> bit) & 1 else 0.0
            if new != level:
                change = start + pin_ns
                points += [f"{change:.4f}n {level}", f"{change + 0.06:.4f}n {new}"]
            level = new
        lines += [f"vcode{bit} code_source{bit} 0 pwl({' '.join(points)})",
                  f"xcode{bit}_a code_source{bit} code_inverted{bit} vdd 0 bench_inverter",
                  f"xcode{bit}_b code_inverted{bit} code{bit} vdd 0 bench_inverter"]
    return "\n".join(lines)


def segment_job(name, codes, first_step, pin_ns):
    # Load the first code twice, then each code at the next of eight phases of the strobe
    sequence = [codes[0]] + list(codes)
    starts = [measure_dqs.FIRST_LOAD_NS, measure_dqs.FIRST_LOAD_NS + REPEAT_NS]
    for step in range(1, len(codes)):
        eighth = PHASE_ORDER[(first_step + step) % len(PHASE_ORDER)]
        phase = eighth * measure_dqs.PERIOD_PS / len(PHASE_ORDER) / 1000.0
        starts.append(starts[1] + SETTLE_NS + (step - 1) * SLOT_NS + phase)
    stop = starts[-1] + SETTLE_NS

    vdd = measure_dqs.supply()
    body = "\n".join([
        measure_dqs.BENCH_CELLS,
        f"vdd vdd 0 {vdd}",
        measure_dqs.strobe_source("in", vdd),
        measure_dqs.load_source(starts, vdd),
        code_sources(sequence, starts, pin_ns, vdd),
        "xline in code6 code5 code4 code3 code2 code1 code0 load out vdd 0 dqs_delay_line",
        tree_with_loads("out"),
        ".options klu",
        f".tran 10p {stop:.3f}n",
        ".control",
        "save " + " ".join(PROBES),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata walk.txt " + " ".join(f"v({probe})" for probe in PROBES),
        "quit",
        ".endc",
    ])
    window = (starts[2] - 1.0, stop)
    return (name, f"DQS code walk, {name}", body, []), window, sequence, starts


def level(table, net, moment):
    return float(numpy.interp(moment, table["time"], table[f"v(xline.{net})"]))


def check_loads(table, sequence, starts, vdd):
    """Register and line read back after every load but the first. Returns the disagreements, the
    latest switch of a unit line after the fall of bus and the latest pin after load, in ps."""
    time = table["time"]
    threshold = vdd / 2
    sync2, _ = measure_dqs.crossings(time, table["v(xline.sync2)"], threshold)
    _, bus_falls = measure_dqs.crossings(time, table["v(xline.bus)"], threshold)
    load_rises, _ = measure_dqs.crossings(time, table["v(load)"], threshold)
    pins = [measure_dqs.crossings(time, table[f"v(code{bit})"], threshold) for bit in range(7)]
    problems = []
    latest_fine = 0.0
    latest_pin = 0.0
    for index in range(1, len(sequence)):
        code, start = sequence[index], starts[index] * 1e-9

        # Pins against the rise of load that takes them
        raised = [moment for moment in load_rises if start < moment < start + 0.5e-9]
        if not raised:
            problems.append(f"load {index} (code {code}) never rose")
            continue
        for rises, falls in pins:
            changes = [moment for moment in rises + falls if raised[0] - 0.5e-9 < moment < raised[0] + 1.5e-9]
            latest_pin = max([latest_pin] + [(moment - raised[0]) * 1e12 for moment in changes])

        taken = [moment for moment in sync2 if start < moment < start + TAKEN_LATEST_NS * 1e-9]
        if not taken:
            problems.append(f"load {index} (code {code}) was never taken, sync2 did not rise")
            continue
        register_at = taken[0] + REGISTER_READ_NS * 1e-9
        line_at = taken[0] + LINE_READ_NS * 1e-9
        try:
            register = measure_dqs.register_code(
                [level(table, net, register_at) for net in measure_dqs.REGISTER_NETS], vdd)
            line = measure_dqs.line_code([level(table, net, line_at) for net in measure_dqs.LINE_NETS], vdd)
        except ValueError as error:
            problems.append(f"load {index} (code {code}): {error}")
            continue
        if register != code or line != code:
            problems.append(f"load {index} (code {code}): register holds {register}, line uses {line}")

        # Unit lines of a changed fine code, against the fall of bus before each switch
        if (code ^ sequence[index - 1]) % measure_dqs.FINE_CODES:
            for bit in range(measure_dqs.FINE_BITS):
                for net in (f"fine{bit}", f"fineb{bit}"):
                    rises, falls = measure_dqs.crossings(time, table[f"v(xline.{net})"], threshold)
                    switched = [moment for moment in rises + falls if taken[0] < moment < line_at]
                    for moment in switched:
                        before = [fall for fall in bus_falls if fall < moment]
                        latest_fine = max(latest_fine, (moment - before[-1]) * 1e12)
    return problems, latest_fine, latest_pin


def main():
    name = spice.corner()["name"]
    chosen = sys.argv[1:] or list(WALKS)
    jobs = []
    decks = []
    for walk in chosen:
        codes, pin_ns = WALKS[walk][0](), WALKS[walk][1]
        for part, first in enumerate(range(0, len(codes) - 1, LOADS_PER_DECK)):
            segment = codes[first:first + LOADS_PER_DECK + 1]
            job, window, sequence, starts = segment_job(f"dqs_walk_{walk}{part}", segment, first, pin_ns)
            jobs.append(job)
            decks.append((window, sequence, starts))
            print(f"walk: {walk} part {part} at {name}, codes {segment[0]} to {segment[-1]}, "
                  f"{len(segment) - 1} loads, pins {pin_ns:.1f} ns after load", flush=True)

    try:
        results = spice.simulate_many(jobs, workers=int(os.environ.get("NEWEL_JOBS", "2")))
    except spice.SimulationError as error:
        print(f"walk: simulation failed: {error}", flush=True)
        return 1

    vdd = measure_dqs.supply()
    totals = {"input": 0, "output": 0, "loads": 0, "missed": 0}
    shortest_high = shortest_low = float("inf")
    latest_fine = 0.0
    passed = True
    for job, figures, (window, sequence, starts) in zip(jobs, results, decks):
        try:
            table = spice.read_table(figures["_folder"] / "walk.txt")
            problems, fine_ps, pin_ps = check_loads(table, sequence, starts, vdd)
            counts = measure_dqs.walk_counts(table["time"], table["v(in)"], table["v(clk0)"], vdd / 2, window)
        except (spice.SimulationError, ValueError) as error:
            print(f"walk: {job[0]} cannot be read: {error}", flush=True)
            passed = False
            continue
        for problem in problems:
            print(f"walk: {job[0]} {problem}", flush=True)
        totals["loads"] += len(sequence) - 1
        totals["missed"] += len(problems)
        totals["input"] += counts["input_edges"]
        totals["output"] += counts["output_edges"]
        shortest_high = min(shortest_high, counts["shortest_high_ps"])
        shortest_low = min(shortest_low, counts["shortest_low_ps"])
        latest_fine = max(latest_fine, fine_ps)
        lost = counts["input_edges"] - counts["output_edges"]
        print(f"walk: {job[0]} {len(sequence) - 1} loads read back, {len(problems)} wrong, "
              f"input edges {counts['input_edges']}, output edges {counts['output_edges']}, "
              f"shortest high {counts['shortest_high_ps']:.1f} ps, shortest low {counts['shortest_low_ps']:.1f} ps, "
              f"pins at most {pin_ps:.0f} ps after load, unit lines within {fine_ps:.1f} ps of bus"
              + (f", {lost:+d} edges lost" if lost else ""), flush=True)

    high_limit = measure_dqs.STROBE_MINIMUM_HIGH_PS
    low_limit = measure_dqs.STROBE_MINIMUM_LOW_PS
    print(f"walk: at {name}, {totals['loads']} loads, {totals['missed']} codes missed or wrong", flush=True)
    print(f"walk: {totals['input']} input edges, {totals['output']} output edges at clk0", flush=True)
    print(f"walk: shortest output pulse high {shortest_high:.1f} ps (at least {high_limit:.0f}), "
          f"low {shortest_low:.1f} ps (at least {low_limit:.0f})", flush=True)
    print(f"walk: unit lines switch at most {latest_fine:.1f} ps after the fall of bus "
          f"(at most {FINE_LINE_LIMIT_PS:.0f})", flush=True)
    passed = (passed and totals["missed"] == 0 and totals["input"] == totals["output"]
              and shortest_high >= high_limit and shortest_low >= low_limit
              and 0 < latest_fine <= FINE_LINE_LIMIT_PS)
    print(f"walk: {'PASS' if passed else 'FAIL'}", flush=True)
    return 0 if passed else 2


if __name__ == "__main__":
    sys.exit(main())
