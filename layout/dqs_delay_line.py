#!/usr/bin/env python3
# DQS delay line layout

import sys

from delay_line_kit import *
import delay_line_control as control
import delay_line_mux as mux
import delay_line_slices as slices

# Section origins: the slices over the multiplexer, their mx1 pins aligned, and the
# control section right of both, level with the multiplexer's fine-stage pins
X_SLICES, Y_SLICES = 0, 25230
X_MUX, Y_MUX = 1000, 0
X_CONTROL, Y_CONTROL = 137000, -8000

# Vertical met3 tracks of the wires between sections
FINE_TRACK = 118000
FINE_PITCH = 1000
SELECT_TRACK = 131000
SELECT_PITCH = 700


def via3(cell, xc, yc):
    box(cell, "via3", xc - 100, yc - 100, xc + 100, yc + 100)
    box(cell, "m3", xc - 250, yc - 250, xc + 250, yc + 250)
    box(cell, "m4", xc - 190, yc - 190, xc + 190, yc + 190)


def strap_up(cell, xc, yc):
    """A met2 supply strap up to met4."""
    via2(cell, xc, yc)
    via3(cell, xc, yc)


def m3v(cell, x, y0, y1):
    box(cell, "m3", x - 150, min(y0, y1) - 150, x + 150, max(y0, y1) + 150)


def m4h(cell, x0, x1, y):
    box(cell, "m4", min(x0, x1) - 150, y - 150, max(x0, x1) + 150, y + 150)


def dogleg(cell, a, b, xt):
    """Pin a to pin b: met4 to the track at xt, met3 along it, met4 on to b."""
    (xa, ya), (xb, yb) = a, b
    via3(cell, xa, ya)
    m4h(cell, xa, xt, ya)
    via3(cell, xt, ya)
    m3v(cell, xt, ya, yb)
    via3(cell, xt, yb)
    m4h(cell, xt, xb, yb)
    via3(cell, xb, yb)


def build():
    top = layout.create_cell("dqs_delay_line")
    sections = []
    for module, x, y in ((slices, X_SLICES, Y_SLICES), (mux, X_MUX, Y_MUX), (control, X_CONTROL, Y_CONTROL)):
        cell, pins = module.build()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(x, y))))
        sections.append({net: (px + x, py + y) for net, (px, py) in pins.items()})
    taps, tree, register = sections

    # first multiplexer level, straight down and all the same length
    for k in range(16):
        (xa, ya), (xb, yb) = taps[f"mx1_{k}"], tree[f"mx1_{k}"]
        if xa != xb:
            raise SystemExit(f"mx1_{k} pins are not aligned: {xa} and {xb}")
        m3v(top, xa, ya, yb)

    # fine stage clocks and code lines; fine1 left of fine0 left of fineb0, so no
    # met4 run passes close by another net's run at the next pin
    for index, net in enumerate(["bus", "fine_a", "fine1", "fine0", "fineb0", "fineb1", "fine2", "fineb2"]):
        dogleg(top, tree[net], register[net], FINE_TRACK + FINE_PITCH * index)

    # predecoded selects down to the slices' NOR lines
    for index, net in enumerate(["hi3", "hi2", "hi1", "hi0", "lo3", "lo2", "lo1", "lo0"]):
        dogleg(top, taps[net], register[net], SELECT_TRACK + SELECT_PITCH * index)

    # supplies: met4 spines over the left straps, joined to the control section's
    # straps by a vss line under the block and a vdd line over it
    box(top, "m4", 200, -10000, 1800, 48300)
    box(top, "m4", 2100, 0, 3600, 49800)
    for y in range(Y_SLICES + 600, Y_SLICES + 18800, 2000):
        strap_up(top, X_SLICES + 650, y)
        strap_up(top, X_SLICES + 2350, y)
    for y in range(Y_MUX + 600, Y_MUX + 23000, 2000):
        strap_up(top, X_MUX + 400, y)
        strap_up(top, X_MUX + 2100, y)
    box(top, "m4", 200, -10000, X_CONTROL + 48800, -9200)
    box(top, "m4", 2100, 49000, X_CONTROL + 50200, 49800)
    box(top, "m4", X_CONTROL + 47800, -10000, X_CONTROL + 48800, Y_CONTROL + 34000)
    box(top, "m4", X_CONTROL + 49200, Y_CONTROL + 600, X_CONTROL + 50200, 49800)
    for y in range(Y_CONTROL + 600, Y_CONTROL + 34400, 2000):
        strap_up(top, X_CONTROL + 48300, y)
        strap_up(top, X_CONTROL + 49700, y)

    # ports, labelled on the metal of their pads
    ports = {"in": taps["in"], "out": tree["out"], "load": register["load"]}
    ports.update({f"code{bit}": register[f"code{bit}"] for bit in range(7)})
    for net, (x, y) in ports.items():
        pin(top, "m3", net, x - 250, y - 250, x + 250, y + 250)
    pin(top, "m4", "vss", 200, -10000, 1800, -9200)
    pin(top, "m4", "vdd", 2100, 49000, 3600, 49800)
    return top


if __name__ == "__main__":
    cell = build()
    layout.write(sys.argv[1])
    box = cell.dbbox()
    print(f"layout: {sys.argv[1]}, {box.width():.1f} x {box.height():.1f} um")
