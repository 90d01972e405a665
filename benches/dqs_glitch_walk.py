#!/usr/bin/env python3
# DQS delay code walk

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from newel import measure_dqs, spice

SEGMENTS = 3
MINIMUM_PULSE_PS = 400.0

# Eight load phases, in eighths of a strobe period, ordered so that a load never
# comes more than a quarter period early on the slot
PHASE_ORDER = [0, 2, 4, 6, 7, 5, 3, 1]


def walk_codes():
    return list(range(measure_dqs.CODES)) + list(range(measure_dqs.CODES - 2, -1, -1))


def segment_job(index, codes, first_step):
    vdd = measure_dqs.supply()

    # Place each load at the next of eight phases of the strobe
    slot = measure_dqs.WALK_SLOT_NS
    starts = [measure_dqs.FIRST_LOAD_NS]
    for step in range(1, len(codes)):
        eighth = PHASE_ORDER[(first_step + step) % len(PHASE_ORDER)]
        phase = eighth * measure_dqs.PERIOD_PS / len(PHASE_ORDER) / 1000.0
        starts.append(measure_dqs.FIRST_LOAD_NS + measure_dqs.SETTLE_NS + step * slot + phase)
    stop = starts[-1] + measure_dqs.SETTLE_NS + 3.0

    control = "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata walk.txt v(in) v(clk0)",
    ])
    body = measure_dqs.line_deck(codes, starts, stop, control)
    window = (starts[1] - 1.0, stop)
    return (f"dqs_walk{index}", f"DQS code walk, part {index}", body, ()), window


def main():
    name = spice.corner()["name"]
    codes = walk_codes()
    steps = len(codes) - 1
    bounds = [round(part * steps / SEGMENTS) for part in range(SEGMENTS + 1)]
    jobs = []
    windows = []
    for index in range(SEGMENTS):
        job, window = segment_job(index, codes[bounds[index]:bounds[index + 1] + 1], bounds[index])
        jobs.append(job)
        windows.append(window)
        part = codes[bounds[index]:bounds[index + 1] + 1]
        turn = f" by {max(part)}" if max(part) not in (part[0], part[-1]) else ""
        print(f"walk: part {index} at {name}, codes {part[0]} to {part[-1]}{turn}, "
              f"{bounds[index + 1] - bounds[index]} loads", flush=True)

    try:
        results = spice.simulate_many(jobs, workers=SEGMENTS)
    except spice.SimulationError as error:
        print(f"walk: simulation failed: {error}", flush=True)
        return 1

    totals = {"input": 0, "output": 0}
    shortest_high = shortest_low = float("inf")
    for index, (figures, window) in enumerate(zip(results, windows)):
        table = spice.read_table(figures["_folder"] / "walk.txt")
        vdd = measure_dqs.supply()
        counts = measure_dqs.walk_counts(table["time"], table["v(in)"], table["v(clk0)"], vdd / 2, window)
        totals["input"] += counts["input_edges"]
        totals["output"] += counts["output_edges"]
        shortest_high = min(shortest_high, counts["shortest_high_ps"])
        shortest_low = min(shortest_low, counts["shortest_low_ps"])
        print(f"walk: part {index} input edges {counts['input_edges']}, output edges {counts['output_edges']}, "
              f"shortest high {counts['shortest_high_ps']:.1f} ps, shortest low {counts['shortest_low_ps']:.1f} ps",
              flush=True)

    print(f"walk: at {name}, {totals['input']} input edges, {totals['output']} output edges at clk0", flush=True)
    print(f"walk: shortest output pulse high {shortest_high:.1f} ps, low {shortest_low:.1f} ps", flush=True)
    passed = totals["input"] == totals["output"] and min(shortest_high, shortest_low) > MINIMUM_PULSE_PS
    print(f"walk: {'PASS' if passed else 'FAIL'}", flush=True)
    return 0 if passed else 2


if __name__ == "__main__":
    sys.exit(main())
