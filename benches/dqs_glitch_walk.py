#!/usr/bin/env python3
# DQS delay code walk

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from newel import measure_dqs, spice  # noqa: E402

MINIMUM_PULSE_PS = 400.0
LOADS_PER_DECK = 44
SLOT_NS = 3.5

# The first load jumps from the power-up code, up to 3 ns to the register and 2.5 ns more
# through the pipelined select, so the counted window opens only after it has settled
SETTLE_NS = 7.0

# Eight load phases, in eighths of a strobe period, ordered so that a load never
# comes more than a quarter period early on the slot
PHASE_ORDER = [0, 2, 4, 6, 7, 5, 3, 1]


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


WALKS = {"step": step_walk, "scan": scan_walk, "bisection": bisection_walk}


def tree_with_loads(node):
    clocks = " ".join(f"clk{k}" for k in range(8))
    complements = " ".join(f"clkb{k}" for k in range(8))
    lines = [f"xtree {node} {clocks} {complements} vdd 0 dqs_tree"]
    lines += [f"xdummy{k} clk{k} clkb{k} vdd 0 dqs_dummy_load" for k in range(8)]
    return "\n".join(lines)


def segment_job(name, codes, first_step):
    # Place each load at the next of eight phases of the strobe, after a settled first code
    starts = [measure_dqs.FIRST_LOAD_NS]
    for step in range(1, len(codes)):
        eighth = PHASE_ORDER[(first_step + step) % len(PHASE_ORDER)]
        phase = eighth * measure_dqs.PERIOD_PS / len(PHASE_ORDER) / 1000.0
        starts.append(measure_dqs.FIRST_LOAD_NS + SETTLE_NS + (step - 1) * SLOT_NS + phase)
    stop = starts[-1] + SETTLE_NS

    control = "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata walk.txt v(in) v(clk0)",
    ] + [f"meas tran read_{bit} find v(xline.{net}) at={stop - 0.5:.4f}n"
         for bit, net in enumerate(measure_dqs.REGISTER_NETS)])
    need = [f"read_{bit}" for bit in range(len(measure_dqs.REGISTER_NETS))]
    body = measure_dqs.line_deck(codes, starts, stop, control, load=tree_with_loads("out"))
    window = (starts[1] - 1.0, stop)
    return (name, f"DQS code walk, {name}", body, need), window


def main():
    name = spice.corner()["name"]
    chosen = sys.argv[1:] or list(WALKS)
    jobs = []
    windows = []
    finals = []
    for walk in chosen:
        codes = WALKS[walk]()
        for part, first in enumerate(range(0, len(codes) - 1, LOADS_PER_DECK)):
            segment = codes[first:first + LOADS_PER_DECK + 1]
            job, window = segment_job(f"dqs_walk_{walk}{part}", segment, first)
            jobs.append(job)
            windows.append(window)
            finals.append(segment[-1])
            print(f"walk: {walk} part {part} at {name}, codes {segment[0]} to {segment[-1]}, "
                  f"{len(segment) - 1} loads", flush=True)

    try:
        results = spice.simulate_many(jobs, workers=int(os.environ.get("NEWEL_JOBS", "2")))
    except spice.SimulationError as error:
        print(f"walk: simulation failed: {error}", flush=True)
        return 1

    vdd = measure_dqs.supply()
    totals = {"input": 0, "output": 0}
    shortest_high = shortest_low = float("inf")
    passed = True
    for job, figures, window, final in zip(jobs, results, windows, finals):
        read = measure_dqs.register_code([figures[f"read_{bit}"] for bit in range(7)], vdd)
        if read != final:
            print(f"walk: {job[0]} ends with code {read} in the register, {final} was loaded", flush=True)
            passed = False
        table = spice.read_table(figures["_folder"] / "walk.txt")
        counts = measure_dqs.walk_counts(table["time"], table["v(in)"], table["v(clk0)"], vdd / 2, window)
        totals["input"] += counts["input_edges"]
        totals["output"] += counts["output_edges"]
        shortest_high = min(shortest_high, counts["shortest_high_ps"])
        shortest_low = min(shortest_low, counts["shortest_low_ps"])
        lost = counts["input_edges"] - counts["output_edges"]
        print(f"walk: {job[0]} input edges {counts['input_edges']}, output edges {counts['output_edges']}, "
              f"shortest high {counts['shortest_high_ps']:.1f} ps, shortest low {counts['shortest_low_ps']:.1f} ps"
              + (f", {lost:+d} edges lost" if lost else ""), flush=True)

    print(f"walk: at {name}, {totals['input']} input edges, {totals['output']} output edges at clk0", flush=True)
    print(f"walk: shortest output pulse high {shortest_high:.1f} ps, low {shortest_low:.1f} ps", flush=True)
    passed = passed and totals["input"] == totals["output"] and min(shortest_high, shortest_low) > MINIMUM_PULSE_PS
    print(f"walk: {'PASS' if passed else 'FAIL'}", flush=True)
    return 0 if passed else 2


if __name__ == "__main__":
    sys.exit(main())
