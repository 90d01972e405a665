#!/usr/bin/env python3
# Receive-pad eye plot
#
# Generates doc/eye_tt.png from the wrdata table of a lane run (table.txt), by default the
# one that `make lane CORNER=tt` leaves under build/.

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from newel import lane, spice  # noqa: E402
from newel.eye import eye  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", nargs="?", default=None)
    parser.add_argument("--output", default=str(ROOT / "doc" / "eye_tt.png"))
    parser.add_argument("--label", default="tt, schematic lane, 192 bits of PRBS7")
    arguments = parser.parse_args()

    # Find the lane table
    if arguments.table:
        path = Path(arguments.table)
    else:
        found = sorted(ROOT.glob("build/**/lane*/table.txt"), key=lambda item: item.stat().st_mtime)
        if not found:
            print("plot_eye: no lane table under build/; run make lane CORNER=tt first", file=sys.stderr)
            return 1
        path = found[-1]
    print(f"plot_eye: reading {path}")
    table = spice.read_table(path)
    time, volts = table["time"], table["v(rx_dq)"]

    # Fold the receive pad on the UI at the measured centre
    ui = lane.UI_PS * 1e-12
    start = (lane.FIRST_WORD_PS + lane.WORD_PS) * 1e-12
    stop = (lane.FIRST_WORD_PS + lane.WORDS * lane.WORD_PS) * 1e-12
    window = (time >= start) & (time <= stop)
    threshold = float(numpy.mean(table["v(vref)"][window]))
    opening = eye(time, volts, threshold, ui, 0.0, start, stop)
    shift = opening["centre_s"] - ui
    grid = numpy.arange(start, stop, 2e-12)
    samples = numpy.interp(grid, time, volts)
    phase = numpy.mod(grid - shift, 2 * ui)

    # Draw each two-UI trace
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    breaks = numpy.nonzero(numpy.diff(phase) < 0)[0] + 1
    for piece_phase, piece_volts in zip(numpy.split(phase, breaks), numpy.split(samples, breaks)):
        axes.plot(piece_phase * 1e12, piece_volts, color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.axhline(threshold, color="tab:red", linewidth=0.8, label=f"Vref {threshold:.3f} V")
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("receive pad (V)")
    axes.set_title(f"DQ eye, {arguments.label}\nheight {opening['height_v'] * 1e3:.0f} mV, "
                   f"width {opening['width_s'] / ui:.2f} UI", fontsize=9)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plot_eye: wrote {arguments.output}")
    return 0


sys.exit(main())
