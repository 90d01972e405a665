#!/usr/bin/env python3
# DQS delay line layout

import math
import re
import sys
from pathlib import Path

import klayout.db as db

SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "dqs_delay_line.spice"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20),
}

layout = db.Layout()
layout.dbu = 0.001
LI = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

# Row template in nm, the same for every row
# Devices stand against the middle line, which keeps gates and outputs short; wider ones are drawn as fingers.
WN, WP = 1800, 3200
EDGE = 510
H = EDGE + WN + 800 + WP + EDGE
YMID = EDGE + WN + 400
SD, ENDCAP = 290, 130

# Floorplan: the multiplexer row, the chain row and the flop row, bottom to top
PITCH = 7200
ROW_M, ROW_A, ROW_B = 0, H, 2 * H


def track(i):
    return 500 + 400 * i


def g5(v):
    return int(round(v / 5.0)) * 5


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(LI[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def polycon(cell, x, y):
    box(cell, "poly", x - 135, y - 165, x + 135, y + 165)
    box(cell, "licon", x - 85, y - 85, x + 85, y + 85)
    box(cell, "npc", x - 185, y - 185, x + 185, y + 185)
    box(cell, "li", x - 85, y - 170, x + 85, y + 170)


def mcon(cell, x, y):
    box(cell, "mcon", x - 85, y - 85, x + 85, y + 85)
    box(cell, "li", x - 85, y - 85, x + 85, y + 85)


def label(cell, layer, text, x0, y0, x1, y1):
    box(cell, layer, x0, y0, x1, y1)
    cell.shapes(layout.layer(LAYERS[layer][0], 16)).insert(db.Box(x0, y0, x1, y1))
    cell.shapes(layout.layer(LAYERS[layer][0], 5)).insert(db.Text(text, db.Trans(db.Point((x0 + x1) // 2, (y0 + y1) // 2))))


# Device sizes and instance nets from the schematic, by subcircuit and instance
def read_schematic(path):
    sizes, nets, sub = {}, {}, None
    for line in path.read_text().splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            sub = words[1]
            nets[(sub, ".ports")] = words[2:]
        elif words and words[0].startswith("x"):
            nets[(sub, words[0])] = [w for w in words[1:] if "=" not in w]
            if "sky130_fd_pr__" in line:
                values = dict(re.findall(r"(\w+)=([\d.e+-]+)", line.lower()))
                sizes[(sub, words[0])] = (g5(float(values["w"]) * 1000), g5(float(values["l"]) * 1000))
    return sizes, nets


SIZES, NETS = read_schematic(SCHEMATIC)


def device(spec):
    """'sub.inst left right' into (w, l, left, right)."""
    name, left, right = spec.split()
    sub, inst = name.split(".")
    w, l = SIZES[("dqs_delay_" + sub if sub != "line" else "dqs_delay_line", inst)]
    return w, l, left, right


def slot(gate, n=None, p=None):
    return gate, n and device(n), p and device(p)


def fingers(n, p):
    return max(math.ceil(d[0] / cap) for d, cap in ((n, WN), (p, WP)) if d)


def slots_width(slots):
    """Width of a row cell's slots, each finger a gate and its contacts."""
    return sum(1200 if gate is None else fingers(n, p) * (1050 + max(d[1] for d in (n, p) if d))
               for gate, n, p in slots)


def via1(cell, x, y):
    box(cell, "via", x - 75, y - 75, x + 75, y + 75)
    box(cell, "m1", x - 160, y - 130, x + 160, y + 130)
    box(cell, "m2", x - 130, y - 160, x + 130, y + 160)


def via2(cell, x, y):
    box(cell, "via2", x - 100, y - 100, x + 100, y + 100)
    box(cell, "m2", x - 140, y - 185, x + 140, y + 185)
    box(cell, "m3", x - 165, y - 165, x + 165, y + 165)


def m2(cell, x, y0, y1):
    # As wide as the via2 pad, so a short riser leaves no notch between its two pads
    box(cell, "m2", x - 140, y0, x + 140, y1)


def m3(cell, x0, x1, y):
    # A trunk between via2 pads closer than 630 nm is as tall as the pads, so it leaves no notch between them
    half = 165 if abs(x1 - x0) < 630 else 150
    box(cell, "m3", min(x0, x1) - 150, y - half, max(x0, x1) + 150, y + half)


def m4(cell, x0, x1, y):
    # As tall as the via3 pads all along, so the pads leave no notch
    box(cell, "m4", min(x0, x1) - 165, y - 165, max(x0, x1) + 165, y + 165)


def m3v(cell, x, y0, y1):
    box(cell, "m3", x - 150, min(y0, y1) - 150, x + 150, max(y0, y1) + 150)


def riser(cell, x, y0, y1, top=False):
    """met2 from a via1 at y0 to a via1 at y1, or to a via2 at y1 with top set."""
    via1(cell, x, y0)
    (via2 if top else via1)(cell, x, y1)
    m2(cell, x, min(y0, y1), max(y0, y1))


def frame(cell, x0, x1, y, mirror=False):
    """Rails, taps, implants and well of a row from x0 to x1, its VSS rail at y."""
    def yy(v):
        return y - v if mirror else y + v

    def hbox(layer, a, b, v0, v1):
        box(cell, layer, a, yy(v0), b, yy(v1))

    for rail, tap_implant in ((0, "psdm"), (H, "nsdm")):
        hbox("tap", x0, x1, rail - 205, rail + 205)
        hbox(tap_implant, x0 - 125, x1 + 125, rail - 330, rail + 330)
        hbox("li", x0 + 35, x1 - 35, rail - 85, rail + 85)
        hbox("m1", x0 - 125, x1 + 125, rail - 200, rail + 200)
        for x in range(x0 + 120, x1 - 290, 340):
            hbox("licon", x, x + 170, rail - 85, rail + 85)
            if (x - x0 - 120) % 680 == 0:
                hbox("mcon", x, x + 170, rail - 85, rail + 85)
    hbox("nsdm", x0 - 125, x1 + 125, 330, YMID)
    hbox("psdm", x0 - 125, x1 + 125, YMID, H - 330)
    hbox("nwell", x0 - 385, x1 + 385, YMID, H + 385)


def place(parent, child, x, y, mirror=False, n=1, pitch=0):
    cell = getattr(child, "cell", child)
    trans = db.Trans(db.Trans.M0, x, y) if mirror else db.Trans(x, y)
    if n == 1:
        parent.insert(db.CellInstArray(cell.cell_index(), trans))
    else:
        parent.insert(db.CellInstArray(cell.cell_index(), trans, db.Vector(pitch, 0), db.Vector(0, 0), n, 1))


# Row cells
class RowCell:
    """Devices in slots between a VSS rail at 0 and a VDD rail at H, NMOS below and PMOS above.

    Each slot holds an NMOS, a PMOS or both on one gate, contacted in the gap to its right. Sources,
    drains and gates rise in li1 strips to horizontal met1 tracks; tracks maps each net to the track
    indices it runs on. A strip shared with another net at the same x reaches only its own half."""

    def __init__(self, name, slots, tracks, extend=None, ties=(), open_nets=()):
        self.cell = layout.create_cell(name)
        self.name = name
        c = self.cell
        strips = {}
        x = 0
        for gate, n, p in slots:
            if gate is None:
                x += 1200
                continue
            for f in range(fingers(n, p)):
                lmax = max(d[1] for d in (n, p) if d)
                xd = x + 200
                gx = xd + SD
                xg = gx + lmax + 480
                for kind, d in (("n", n), ("p", p)):
                    if not d:
                        continue
                    w, l, left, right = d
                    k = math.ceil(w / (WN if kind == "n" else WP))
                    if f >= k:
                        continue
                    w = g5(w / k)
                    y0 = YMID - 400 - w if kind == "n" else YMID + 400
                    box(c, "diff", xd, y0, xd + 2 * SD + lmax, y0 + w)
                    if kind == "n":
                        box(c, "poly", gx, y0 - ENDCAP, gx + l, YMID + 75)
                    else:
                        box(c, "poly", gx, YMID - 75, gx + l, y0 + w + ENDCAP)
                    count = max(1, (w - 80 - 170) // 340 + 1)
                    first = g5(y0 + (w - (count - 1) * 340 - 170) / 2)
                    for sx, net in ((xd + 150, left), (xd + SD + lmax + 140, right)):
                        for i in range(count):
                            box(c, "licon", sx - 85, first + 340 * i, sx + 85, first + 340 * i + 170)
                        strips.setdefault(sx, {})[kind] = [net, first - 85, first + 340 * (count - 1) + 255]
                box(c, "poly", gx, YMID - 75, xg, YMID + 75)
                polycon(c, xg, YMID)
                strips[xg] = {"g": [gate, YMID - 170, YMID + 170]}
                x += 1050 + lmax
        self.width = x
        if x != slots_width(slots):
            raise SystemExit(f"{name}: drawn {x} wide against {slots_width(slots)}")

        # Run a net that both halves share through, and each supply to its rail
        self.strips = []
        for sx, halves in strips.items():
            if "g" in halves:
                net, y0, y1 = halves["g"]
                self.strips.append([net, sx, y0, y1, "any"])
                continue
            n, p = halves.get("n"), halves.get("p")
            if n and p and n[0] == p[0]:
                self.strips.append([n[0], sx, n[1], p[2], "any"])
                continue
            for kind, half in (("n", n), ("p", p)):
                if half:
                    reach = kind if (n and p) else "any"
                    self.strips.append([half[0], sx, half[1], half[2], reach])
        for strip in self.strips:
            strip[0], _, only = strip[0].partition("@")
            if only:
                strip[4] = int(only)
            if strip[0] == "vss" and strip[4] != "p":
                strip[2], strip[4] = 0, "rail"
            elif strip[0] == "vdd" and strip[4] != "n":
                strip[3], strip[4] = H, "rail"

        # Tie supply tracks to their rail
        for net, sx, index in ties:
            y = track(index)
            self.strips.append([net, sx, 0, y + 85, "tie"] if net == "vss" else [net, sx, y - 85, H, "tie"])

        # Contact every strip to each track of its net on its own half
        hits = {}
        for strip in self.strips:
            net, sx, y0, y1, reach = strip
            if reach == "rail":
                continue
            for index in tracks.get(net, ()):
                if reach == "n" and track(index) > YMID or reach == "p" and track(index) < YMID or reach == "tie" and track(index) not in (y0 + 85, y1 - 85):
                    continue
                if isinstance(reach, int) and index != reach:
                    continue
                y = track(index)
                strip[2], strip[3] = min(strip[2], y - 85), max(strip[3], y + 85)
                mcon(c, sx, y)
                hits.setdefault((net, index), []).append(sx)
            if net in tracks and not any(sx in hits.get((net, i), ()) for i in tracks[net]):
                raise SystemExit(f"{name}: the strip of {net} at {sx} reaches none of its tracks")
        for net, sx, y0, y1, _ in self.strips:
            box(c, "li", sx - 85, y0, sx + 85, y1)

        # Draw each net's segment on its tracks, clear of its neighbours
        self.seg = {}
        extend = extend or {}
        for (net, index), xs in hits.items():
            xs.sort()
            if any(b - a < 360 for a, b in zip(xs, xs[1:])):
                raise SystemExit(f"{name}: contacts of {net} on track {index} too close: {xs}")
            x0, x1 = xs[0] - 145, xs[-1] + 145
            for key in (net, (net, index)):
                low, high = {"across": (0, self.width), "right": (None, self.width)}.get(extend.get(key), extend.get(key, (None, None)))
                x0, x1 = x0 if low is None else min(x0, low), x1 if high is None else max(x1, high)
            if x1 - x0 < 400:
                x0, x1 = (x0 + x1) // 2 - 200, (x0 + x1) // 2 + 200
            self.seg[(net, index)] = (x0, x1)
            box(c, "m1", x0, track(index) - 115, x1, track(index) + 115)
        for index in {i for _, i in self.seg}:
            spans = sorted((x0, x1, net) for (net, i), (x0, x1) in self.seg.items() if i == index)
            for a, b in zip(spans, spans[1:]):
                if b[0] - a[1] < 140:
                    raise SystemExit(f"{name}: {a[2]} and {b[2]} meet on track {index}")

        # Check that every inner net is joined inside the cell
        for net in {s[0] for s in self.strips} - {"vss", "vdd"} - set(open_nets):
            parts = [{("s", i)} | {("t", j) for j in tracks.get(net, ()) if (net, j) in hits and s[1] in hits[(net, j)]}
                     for i, s in enumerate(self.strips) if s[0] == net]
            merged = []
            for part in parts:
                for other in [m for m in merged if m & part]:
                    merged.remove(other)
                    part |= other
                merged.append(part)
            if len(merged) > 1:
                raise SystemExit(f"{name}: {net} is drawn in {len(merged)} pieces")

    def at(self, net, index=None):
        """(x0, x1, y) of a net's met1 segment, on its only track or the one given."""
        keys = [k for k in self.seg if k[0] == net and (index is None or k[1] == index)]
        if len(keys) != 1:
            raise SystemExit(f"{self.name}: {net} has segments {keys}")
        return (*self.seg[keys[0]], track(keys[0][1]))


# Tap slice, chain row: chain cell and first multiplexer gate
def chain_row(name, nand=True, sel="sel", onward=True, feed=1):
    slots = [(None, None, None),
             slot("in", "tap.xan vss mid", "tap.xap vdd mid"),
             slot("mid", "tap.xcn vss vss", "tap.xcp vdd vdd"),
             slot("mid", "tap.xbn vss tap", "tap.xbp vdd tap")]
    if nand:
        slots += [slot("tap", "mux_select.xn1 vss s", "mux_select.xp1 vdd mx1"),
                  slot(sel, "mux_select.xn0 s mx1", "mux_select.xp0 vdd mx1")]
    tracks = {"in": [feed], "mid": [2], "tap": [1], "s": [2], "mx1": [14], "sel": [8]}

    # Run the tap on to the next slice's chain input, the last tap only to its riser
    return RowCell(name, slots, tracks, extend={"tap": (None, PITCH + 2465 if onward else 4880)})


def flop_slots(prefix, d, q="q", clk="clk", clkb="clkb", m="m", mq="mq", qb="qb"):
    """Dynamic flop taken on the fall of clk, the two pass gates paired on their clocks."""
    return [slot(clkb, f"{prefix}tsn {mq} {qb}", f"{prefix}tmp {m} {d}"),
            slot(clk, f"{prefix}tmn {d} {m}", f"{prefix}tsp {qb} {mq}"),
            slot(m, f"{prefix}imn vss {mq}", f"{prefix}imp vdd {mq}"),
            slot(qb, f"{prefix}isn vss {q}", f"{prefix}isp vdd {q}")]


# Tap slice, flop row: decode NOR and select flop
def flop_row(name, decode=True, units=None):
    slots = [(None, None, None)] * 2
    tracks = {"clkb": [0], "clk": [0], "mq": [2, 8], "qb": [3, 9], "m": [5, 10]}
    ties, d = [], "vss"
    if decode:
        slots = [slot("a", "nor2.xn1 vss d", "nor2.xp0 vdd s"), slot("b", "nor2.xn0 d vss", "nor2.xp1 d s")]
        tracks.update({"d": [1, 9], "s": [8], "a": [14], "b": [14], "q": [0]})
        d = "d"
    else:
        tracks["vss"] = [9]
        ties = [("vss", 1550, 9)]
    slots += flop_slots("flop.x", d)
    extend = {}
    if units:
        # Add the fine units, bit 2 nearest the flop, each bit's mid and tap units side by side
        # The mid line starts left of its riser by as much as the tap line runs on past the last mid unit.
        last = {}
        x = 7200
        for bit in (2, 2, 2, 2, 1, 1, 0):
            for node, sub in (("clkb@4", "fine_unit_mid"), ("clk@7", "fine_unit_tap")):
                unit = slot(node, f"{sub}.xn lb{bit} lb{bit}", f"{sub}.xp l{bit} l{bit}")
                slots.append(unit)
                lmax = max(unit[1][1], unit[2][1])
                last[node] = x + 970 + lmax
                x += 1050 + lmax
        extend[("clkb", 4)] = (3520 - 145 - (last["clk@7"] - 4720) + (last["clkb@4"] - 3520), None)
        tracks.update({"clkb": [0, 4], "clk": [0, 7], "lb0": [1], "lb1": [1], "lb2": [1], "l0": [10], "l1": [10], "l2": [10]})
    return RowCell(name, slots, tracks, ties=ties, extend=extend)


# Multiplexer: two NAND4 gates facing their NOR2, drawn as one group for taps 8g to 8g + 7
GROUP = 8 * PITCH
NOR_X = GROUP // 2 - 2920
NAND_X = NOR_X - 19200


def nand4():
    slots = []
    for stack in range(4):
        nodes = ["y", f"s{stack}0", f"s{stack}1", f"s{stack}2", "vss"]
        for i in range(4):
            gate = "abcd"[(stack + i) % 4]
            p = f"mux_nand4.xp{stack} y vdd" if i == 0 else None
            slots.append(slot(gate, f"mux_nand4.xn{stack}{i} {nodes[i]} {nodes[i + 1]}", p))
    rows = {"d": 10, "a": 11, "c": 12, "b": 13}
    tracks = {"y": [8], "vdd": [9, 14], **{net: [index] for net, index in rows.items()}}
    tracks.update({f"s{stack}{i}": [1] for stack in range(4) for i in range(3)})

    # Run each input between two VDD shields from its gates to the drops of both gates of the group
    # (the mirrored gate's in reverse order). A track is as much shorter as its gate strips and drop
    # are longer, so the four inputs load their NAND gates alike.
    left, right = 300 - NAND_X, GROUP // 2 - 300 - NAND_X
    extend, spans = {}, {}
    for j, net in enumerate("abcd"):
        reach = [1200 * i + 1120 for i, (g, _, _) in enumerate(slots) if g == net]
        reach += [6180 + 7200 * j - NAND_X, GROUP // 2 - NAND_X - 6180 - 7200 * j]
        climb = 4 * (track(rows[net]) - YMID) + (H - track(14)) + (H - track(rows[net]))
        spans[net] = (min(reach) - 160, max(reach) + 160, climb)
    total = max(hi - lo + climb for lo, hi, climb in spans.values())
    for net, (lo, hi, climb) in spans.items():
        grow = (total - climb - (hi - lo)) // 2
        lo, hi = lo - grow, hi + grow
        shift = max(0, left - lo) - max(0, hi - right)
        extend[net] = (g5(lo + shift), g5(hi + shift))
    extend["vdd"] = (left, right)
    extend["y"] = (None, NOR_X + 1120 + 145 - NAND_X)
    ties = [("vdd", left + 200, index) for index in (9, 14)]
    return RowCell("dl_nand4", slots, tracks, extend=extend, ties=ties)


def mux_group():
    nor = RowCell("dl_mux_nor2", [
        slot("a", "mux_nor2.xn0 vss y", "mux_nor2.xp0 s0 y"),
        slot("a", None, "mux_nor2.xp3 vdd s1"),
        slot("b", "mux_nor2.xn1 vss y", "mux_nor2.xp2 s1 y"),
        slot("b", None, "mux_nor2.xp1 vdd s0"),
    ], {"y": [5], "s0": [7], "s1": [6], "a": [8], "b": [8]})
    gate = nand4()
    c = layout.create_cell("dl_mux_group")
    place(c, gate, NAND_X, 0)
    place(c, nor, NOR_X, 0)
    c.insert(db.CellInstArray(gate.cell.cell_index(), db.Trans(db.Trans.M90, GROUP - NAND_X, 0)))
    return c


# Last multiplexer gate with the clock buffers that bus drives
# The cell ends at x_end whatever its devices' widths, and bus runs on to the fine stage's input at x_bus.
def root(x_end, x_bus):
    slots = [
        slot("pipeline_clock", "line.xpccn vss pipeline_clockb_late", "line.xpccp vdd pipeline_clockb_late"),
        slot("pipeline_clockb", "line.xpcbn vss pipeline_clock", "line.xpcbp vdd pipeline_clock"),
        slot("bus", "line.xpcan vss pipeline_clockb", "line.xpcap vdd pipeline_clockb"),
        slot("mx3_0", "line.xmxdn0 bus s0", "line.xmxdp0 bus vdd"),
        slot("mx3_0", "line.xmxdn3 s1 vss"),
        slot("mx3_1", "line.xmxdn2 bus s1", "line.xmxdp1 bus vdd"),
        slot("mx3_1", "line.xmxdn1 s0 vss"),
        slot("bus", "line.xckbn vss fine_clockb", "line.xckbp vdd fine_clockb"),
        slot("fine_clockb", "line.xckn vss fine_clock", "line.xckp vdd fine_clock"),
    ]
    x = x_end - slots_width(slots)
    extend = {net: "right" for net in ("pipeline_clock", "pipeline_clockb", "pipeline_clockb_late")}
    extend["bus"] = (x_bus - x - 145, x_bus - x + 145)
    return x, RowCell("dl_root", slots, {
        "s0": [1], "s1": [2], "bus": [12], "pipeline_clock": [3], "mx3_0": [5], "mx3_1": [5],
        "pipeline_clockb": [6], "pipeline_clockb_late": [14], "fine_clockb": [8], "fine_clock": [9]}, extend=extend)


# Tap slice: the chain row mirrored under the flop row, sharing their VSS rail
SEL = [ROW_A + 600 + 700 * i for i in (8, 7, 6)]
JOGS = (2000, 4000)


def ya(index):
    return ROW_B - track(index)


def yb(index):
    return ROW_B + track(index)


def tap_slice(name, chain, flops, own=True, passing=True, arriving=True):
    c = layout.create_cell(name)
    place(c, chain, 0, ROW_B, mirror=True)
    place(c, flops, 0, ROW_B)

    # Clock the select flop from its own tap and mid node
    riser(c, 3520, ya(2), yb(0))
    riser(c, 4720, ya(1), yb(0))

    # Take the select two slices left, changing track once in each slice
    t0, t1, t2 = SEL
    if own:
        riser(c, 6780, yb(0), t0, top=True)
        m3(c, JOGS[0], 6780, t0)
        m3v(c, JOGS[0], t1, t0)
        m3(c, 0, JOGS[0], t1)
    if passing:
        m3(c, JOGS[1], PITCH, t1)
        m3v(c, JOGS[1], t2, t1)
        m3(c, 0, JOGS[1], t2)
    if arriving:
        m3(c, 7120, PITCH, t2)
        riser(c, 7120, ya(8), t2, top=True)
    return c


# Control cells
def pipeline_fine():
    """Fine code bit of the pipeline register, its clocks on the row's through tracks."""
    return RowCell("dl_pipeline_fine", flop_slots("flop.x", "d"), {
        "d": [0, 10], "mq": [1, 10], "m": [2, 8], "clk": [3], "qb": [4, 9], "q": [5], "clkb": [14]},
        extend={"clk": "across", "clkb": "across", ("d", 0): (580, None)}, open_nets=["d"])


def pipeline_coarse():
    return RowCell("dl_pipeline_coarse", [
        slot("clk", "pipeline_flop.xtmn d m", "pipeline_flop.xfmp2 fmp m"),
        slot("clkb", "pipeline_flop.xfmn2 fmn m", "pipeline_flop.xtmp d m"),
        slot("mq", "pipeline_flop.xfmn1 fmn vss", "pipeline_flop.xfmp1 fmp vdd"),
        slot("m", "pipeline_flop.ximn vss mq", "pipeline_flop.ximp vdd mq"),
        slot("write", "pipeline_flop.xwn vss foot"),
        slot("clk", None, "pipeline_flop.xhp vdd head"),
        slot("m", "pipeline_flop.xwx foot x", "pipeline_flop.xhx head x"),
        slot("mq", "pipeline_flop.xwb foot xb", "pipeline_flop.xhb head xb"),
        slot("xb", "pipeline_flop.xkxn vss x", "pipeline_flop.xkxp vdd x"),
        slot("x", "pipeline_flop.xkbn vss xb", "pipeline_flop.xkbp vdd xb"),
        slot("x", "pipeline_flop.xoqn vss q", "pipeline_flop.xoqp vdd q"),
        slot("xb", "pipeline_flop.xobn vss qb", "pipeline_flop.xobp vdd qb"),
    ], {"d": [0, 9], "fmn": [0], "foot": [0], "m": [1], "clk": [3], "mq": [5], "write": [6], "clkb": [14],
        "fmp": [8], "head": [8], "q": [9], "qb": [9], "x": [11], "xb": [12]},
        extend={"clk": "across", "clkb": "across", "write": "across", ("d", 9): (280, None)}, open_nets=["d"])


def register():
    """Code register bit, its clocks on the row's through tracks."""
    return RowCell("dl_register", [
        slot("clkb", "register_flop.xtmn d m", "register_flop.xfmp2 fmp m"),
        slot("clk", "register_flop.xfmn2 fmn m", "register_flop.xtmp d m"),
        slot("mq", "register_flop.xfmn1 fmn vss", "register_flop.xfmp1 fmp vdd"),
        slot("m", "register_flop.ximn vss mq", "register_flop.ximp vdd mq"),
        slot("clk", "register_flop.xtsn mq x", "register_flop.xfsp2 fsp x"),
        slot("clkb", "register_flop.xfsn2 fsn x", "register_flop.xtsp mq x"),
        slot("y", "register_flop.xfsn1 fsn vss", "register_flop.xfsp1 fsp vdd"),
        slot("x", "register_flop.xisn vss y", "register_flop.xisp vdd y"),
    ], {"d": [1, 9], "fmn": [1], "mq": [1, 8], "fsn": [1], "m": [2], "x": [2], "y": [3], "clk": [4],
        "clkb": [7], "fmp": [8], "fsp": [9]},
        extend={"clk": "across", "clkb": "across", ("d", 9): (150, None)}, open_nets=["d"])


def retime():
    return RowCell("dl_retime", [
        slot("x", "fine_retime.xisn vss line", "fine_retime.xisp vdd line"),
        slot("clk", "fine_retime.xtmn d m", "fine_retime.xtsp x mq"),
        slot("clkb", "fine_retime.xtsn mq x", "fine_retime.xtmp m d"),
        slot("m", "fine_retime.ximn vss mq", "fine_retime.ximp vdd mq"),
        slot("mq", "fine_retime.xjmn vss md", "fine_retime.xjmp vdd md"),
        slot("clkb", "fine_retime.xtbn md xb"),
        slot("clk", None, "fine_retime.xtbp md xb"),
        slot("xb", "fine_retime.xibn vss lineb", "fine_retime.xibp vdd lineb"),
    ], {"x": [1, 7], "md": [1], "m": [2, 7], "xb": [2], "mq": [3, 8], "d": [4, 9], "line": [6], "lineb": [6],
        "clkb": [13], "clk": [14]}, extend={("d", 9): (2550, None)}, open_nets=["d"])


def predecode():
    return RowCell("dl_predecode", [
        slot("a", "nand2.xn1 y s", "nand2.xp0 y vdd"),
        slot("b", "nand2.xn0 s vss", "nand2.xp1 vdd y"),
    ], {"s": [1], "y": [3, 9], "a": [5], "b": [5]})


def synchronizer():
    """Two flops on fine_clock, the second with wide outputs for the register clocks."""
    slots = flop_slots("flop.x", "load", q="sync1", m="m1", mq="mq1", qb="qb1", clk="fine_clock", clkb="fine_clockb")
    slots += flop_slots("line.xs2_", "sync1", q="sync2", m="m2", mq="mq2", qb="qb2", clk="fine_clock", clkb="fine_clockb")
    slots.append(slot("sync2", "line.xsin vss sync2b", "line.xsip vdd sync2b"))
    return RowCell("dl_synchronizer", slots, {
        "load": [0, 10], "mq1": [1, 10], "m1": [2, 8], "qb1": [3, 9], "sync1": [5, 11], "mq2": [1, 10],
        "m2": [2, 12], "qb2": [3, 9], "fine_clockb": [13], "fine_clock": [14], "sync2": [4], "sync2b": [7]},
        extend={"sync2": "right", "sync2b": "right", ("load", 0): (580, None)}, open_nets=["load"])


def inputs():
    """Code pin buffers, bits 3 to 6 interleaved with the Gray gates that take them."""
    slots = []

    def buffer(bit):
        slots.extend([slot(f"code{bit}", f"code_input.xin vss cab{bit}", f"code_input.xip vdd cab{bit}"),
                      slot(f"cab{bit}", f"code_input.xjn vss ca{bit}", f"code_input.xjp vdd ca{bit}")])

    def gray(bit):
        a, ab, b, bb, y = f"ca{bit}", f"cab{bit}", f"ca{bit + 1}", f"cab{bit + 1}", f"gray{bit}"
        slots.extend([slot(ab, f"xor.xn2 {y} d1_{bit}", f"xor.xp0 vdd u0_{bit}"),
                      slot(b, f"xor.xn1 d0_{bit} vss", f"xor.xp1 u0_{bit} {y}"),
                      slot(a, f"xor.xn0 {y} d0_{bit}", f"xor.xp2 vdd u1_{bit}"),
                      slot(bb, f"xor.xn3 d1_{bit} vss", f"xor.xp3 u1_{bit} {y}")])

    for bit in range(5):
        buffer(bit)
    gray(3)
    buffer(5)
    gray(4)
    buffer(6)
    gray(5)
    slots.append(slot("cab6", "line.xgi6n vss gray6", "line.xgi6p vdd gray6"))
    tracks = {"cab0": [3], "cab1": [3], "cab2": [3], "ca3": [3], "cab3": [4], "ca4": [5], "cab4": [6],
              "ca5": [3], "cab5": [4], "ca6": [5], "cab6": [6], "gray6": [2]}
    for bit in (3, 4, 5):
        tracks.update({f"d0_{bit}": [0], f"d1_{bit}": [1], f"gray{bit}": [2, 8], f"u0_{bit}": [7], f"u1_{bit}": [7]})
    tracks.update({f"code{bit}": [12] for bit in range(7)})
    return RowCell("dl_inputs", slots, tracks, open_nets=["gray3", "gray4", "gray5"])


# Cells placed in each row, so that a cell grown by a resize stops the script instead of overlapping its neighbour
SPANS = []


def edge_nets(rowcell, side):
    if not isinstance(rowcell, RowCell):
        return "its devices"
    xs = [sx for _, sx, *_ in rowcell.strips]
    near = max(xs) - 1200 if side == "right" else min(xs) + 1200
    nets = {net for net, sx, *_ in rowcell.strips if (sx >= near if side == "right" else sx <= near)}
    return ", ".join(sorted(nets - {"vss", "vdd"})) or "supplies"


def occupy(row, name, rowcell, x0, x1):
    """Refuse a cell that overlaps another in its row, naming the nets that would meet."""
    for other, orow, ocell, o0, o1 in SPANS:
        if orow == row and x0 < o1 and o0 < x1:
            left, right = sorted([(x0, x1, name, rowcell), (o0, o1, other, ocell)], key=lambda e: e[0])
            raise SystemExit(f"{row} row: {left[2]} reaches {left[1]} over {right[2]} from {right[0]}, "
                             f"so {edge_nets(left[3], 'right')} would meet {edge_nets(right[3], 'left')}")
    SPANS.append((name, row, rowcell, x0, x1))


def row_of(y, mirror):
    return {(ROW_M, False): "multiplexer", (ROW_B, True): "chain", (ROW_B, False): "flop"}[(y, mirror)]


class At:
    """A row cell placed with its VSS rail at y, mirrored for a chain row."""

    def __init__(self, parent, rowcell, x, y, mirror=False, n=1):
        self.rowcell, self.x, self.y, self.mirror, self.pitch = rowcell, x, y, mirror, rowcell.width
        self.end = x + n * rowcell.width
        occupy(row_of(y, mirror), rowcell.name, rowcell, x, self.end)
        place(parent, rowcell, x, y, mirror, n, rowcell.width)

    def pin(self, net, index=None, dx=None, k=0):
        """Point on a net's segment, dx from the cell's origin or at the segment's middle."""
        x0, x1, y = self.rowcell.at(net, index)
        dx = (x0 + x1) // 2 if dx is None else dx
        if not x0 + 130 <= dx <= x1 - 130:
            raise SystemExit(f"{self.rowcell.name}: {dx} is off the segment of {net} ({x0}, {x1})")
        return self.x + k * self.pitch + dx, self.y - y if self.mirror else self.y + y


# Wires between cells, met2 risers and met3 or met4 trunks, each checked against the others
RISERS, TRUNKS, TRUNKS4 = [], [], []
JOG = 500


def claim(kind, net, a, lo, hi):
    """Refuse a riser (a = x) or trunk (a = y) that comes near another net's."""
    store, gap, reach = {"m2": (RISERS, 430, 200), "m3": (TRUNKS, 700, 480), "m4": (TRUNKS4, 700, 480)}[kind]
    for other, b, olo, ohi in store:
        if other != net and abs(a - b) < gap and lo < ohi + reach and olo < hi + reach:
            raise SystemExit(f"{kind} of {net} at {a} ({lo}, {hi}) meets {other} at {b} ({olo}, {ohi})")
    store.append((net, a, lo, hi))


def join(cell, net, points, y=None, layer="m3"):
    """Points on met1 joined by risers to a trunk at y, or by one riser where they share an x.

    A met4 trunk takes each riser through a via3 JOG to the right of its via2."""
    if y is None:
        (x, y0), (_, y1) = points
        claim("m2", net, x, min(y0, y1), max(y0, y1))
        riser(cell, x, y0, y1)
        return
    for x, yp in points:
        claim("m2", net, x, min(yp, y), max(yp, y))
        riser(cell, x, yp, y, top=True)
        if layer == "m4":
            claim("m3", net, y, x, x + JOG)
            box(cell, "m3", x - 165, y - 165, x + JOG + 190, y + 165)
            box(cell, "via3", x + JOG - 100, y - 100, x + JOG + 100, y + 100)
    xs = [x + (JOG if layer == "m4" else 0) for x, _ in points]
    claim(layer, net, y, min(xs), max(xs))
    if layer == "m4":
        m4(cell, min(xs), max(xs), y)
    elif max(xs) > min(xs):
        m3(cell, min(xs), max(xs), y)


def over(row, index):
    """Trunk track over a row."""
    return row + 600 + 700 * index


# The fine stage follows the last slice, with the last gate ending under it and its output cell at the next slice
# The predecode stands 2.4 um further out than it needs, so that longer fine units move none of its wires.
X_FINE = 18 * PITCH
X_ROOT_END = X_FINE + 9600
X_OUT = X_FINE + PITCH
X_PREDECODE = X_FINE + 36000

# Extra turn of mx3_1, set from the extracted capacitance so that both third-level wires load alike
MX3_TRIM = 35000


def build():
    top = layout.create_cell("dqs_delay_line")

    # Place the tap slices and the fine stage
    chain, flops = chain_row("dl_chain"), flop_row("dl_flops")
    idle = flop_row("dl_flops_idle", decode=False)
    place(top, tap_slice("dl_slice0", chain, idle, own=False, passing=False), 0, 0)
    place(top, tap_slice("dl_slice1", chain, idle, own=False), PITCH, 0)
    place(top, tap_slice("dl_slice", chain, flops), 2 * PITCH, 0, n=14, pitch=PITCH)
    place(top, tap_slice("dl_slice16", chain_row("dl_chain16", nand=False), flops, arriving=False), 16 * PITCH, 0)
    place(top, tap_slice("dl_slice17", chain_row("dl_chain17", nand=False, onward=False), flops,
                         passing=False, arriving=False), 17 * PITCH, 0)
    fine_chain = chain_row("dl_fine_chain", sel="vss", feed=14)
    fine_flops = flop_row("dl_fine_flops", decode=False, units=True)
    place(top, tap_slice("dl_fine", fine_chain, fine_flops, own=False, passing=False, arriving=False), X_FINE, 0)

    # Record the slices' rows
    for j in range(19):
        cells = (fine_chain, fine_flops) if j == 18 else (chain, idle if j < 2 else flops)
        for row, cell in zip(("chain", "flop"), cells):
            occupy(row, f"{cell.name} of slice {j}", cell, j * PITCH, j * PITCH + cell.width)

    # Place the output cell at the next slice
    out = At(top, RowCell("dl_output", [(None, None, None),
                                        slot("in", "line.xoan vss out_a", "line.xoap vdd out_a"),
                                        slot("out_a", "line.xobn vss out", "line.xobp vdd out")],
                          {"in": [1], "out_a": [2], "out": [3]}), X_OUT, ROW_B, mirror=True)

    # Claim the slices' own wires, so that the wires drawn over them keep clear
    t0, t1, t2 = SEL
    for j in range(19):
        x = j * PITCH
        claim("m2", f"mid{j}", x + 3520, ya(2), yb(0))
        claim("m2", f"tap{j}", x + 4720, ya(1), yb(0))
        if 2 <= j <= 17:
            claim("m2", f"sel{j - 2}", x + 6780, t0, yb(0))
            claim("m3", f"sel{j - 2}", t0, x + JOGS[0], x + 6780)
            claim("m3", f"sel{j - 2}", t1, x, x + JOGS[0])
        if 1 <= j <= 16:
            claim("m3", f"sel{j - 1}", t1, x + JOGS[1], x + PITCH)
            claim("m3", f"sel{j - 1}", t2, x, x + JOGS[1])
        if j <= 15:
            claim("m2", f"sel{j}", x + 7120, ya(8), t2)
            claim("m3", f"sel{j}", t2, x + 7120, x + PITCH)

    # Place the multiplexer groups and the last gate
    place(top, mux_group(), 0, ROW_M, n=2, pitch=GROUP)
    occupy("multiplexer", "dl_mux_group", None, 0, 2 * GROUP)
    x_root, cell = root(X_ROOT_END, X_FINE + 2320)
    gate = At(top, cell, x_root, ROW_M)

    # Place the control rows, each cell abutting the last
    retimes = At(top, retime(), out.end, ROW_B, mirror=True, n=3)
    sync = At(top, synchronizer(), retimes.end, ROW_B, mirror=True)
    registers = At(top, register(), sync.end, ROW_B, mirror=True, n=7)
    predecodes = At(top, predecode(), max(X_PREDECODE, X_FINE + fine_flops.width + 430), ROW_B, n=8)
    fines = At(top, pipeline_fine(), gate.end, ROW_M, n=3)
    coarses = At(top, pipeline_coarse(), fines.end, ROW_M, n=4)
    codes = At(top, inputs(), coarses.end, ROW_M)
    x_end = codes.end + 1000

    # Drop the first multiplexer level to the NAND4 input tracks
    for k in range(16):
        x = k * PITCH + 6180
        join(top, f"mx1_{k}", [(x, ya(14)), (x, ROW_M + track({"a": 11, "b": 13, "c": 12, "d": 10}["abcd"[k % 4]]))])

    # Feed the fine stage, and take the third multiplexer level to the last gate
    # mx3_1 turns back along the row, so that both third-level wires load the NOR2 gates alike.
    join(top, "bus", [gate.pin("bus", dx=X_FINE + 2320 - gate.x), (X_FINE + 2320, ya(14))])
    t5 = ROW_M + track(5)
    x0, x1 = NOR_X + 2800, GROUP + NOR_X + 2800
    a, b = gate.pin("mx3_0"), gate.pin("mx3_1")
    r2, r3, r6 = (over(ROW_M, i) for i in (2, 3, 6))
    join(top, "mx3_0", [(x0, t5), a], r6)
    turn = g5((x1 + b[0] + 2 * r6 - 2 * t5 - a[0] + x0 - (r3 - r2) - abs(r3 - t5) - abs(t5 - r2)) / 2) - MX3_TRIM
    for x, y in ((x1, r3), (b[0], r2)):
        claim("m2", "mx3_1", x, min(t5, y), max(t5, y))
        riser(top, x, t5, y, top=True)
    for y, x in ((r3, x1), (r2, b[0])):
        claim("m3", "mx3_1", y, turn, x)
        m3(top, turn, x, y)
    m3v(top, turn, r2, r3)

    # Run the decode lines from the predecode gates over the flop row to each slice's NOR
    # The low lines run on met3 and the high lines on met4 between them, each 1.4 um from the next line
    # of its layer, and no two lines that switch together at a tap step are neighbours. Eight lines
    # side by side on met3 coupled up to 31 fF of their 47 fF to their neighbours.
    lines = {net: over(ROW_B, 1 + 2 * i) for i, net in enumerate(("lo1", "lo2", "lo0", "lo3"))}
    lines.update({net: over(ROW_B, 2 + 2 * i) for i, net in enumerate(("hi1", "hi2", "hi0", "hi3"))})
    taps = {net: [] for net in lines}
    for k in range(16):
        hi, lo = NETS[("dqs_delay_line", f"xdec{k}")][:2]
        taps[hi].append(((k + 2) * PITCH + 1120, yb(14)))
        taps[lo].append(((k + 2) * PITCH + 2320, yb(14)))
    order = ["lo0", "lo1", "lo2", "lo3", "hi0", "hi1", "hi2", "hi3"]
    for i, net in enumerate(order):
        taps[net].append(predecodes.pin("y", 9, dx=600 + 700 * (i % 4), k=i))
        join(top, net, taps[net], lines[net], "m4" if net.startswith("hi") else "m3")

    # Take the fine clocks from the last gate's buffers to the retiming flops and the synchronizer
    for net, pin, dx, i in (("fine_clock", "clk", 4200, 0), ("fine_clockb", "clkb", 7800, 1)):
        pins = [gate.pin(net)] + [retimes.pin(pin, dx=dx, k=j) for j in range(3)]
        join(top, net, pins + [sync.pin(net, dx=3200 + 3800 * (1 - i))], over(ROW_A, i))

    # Bridge the pipeline clocks from the last gate to the register, and write over its fine bits
    # The late clock runs by the VDD rail, because beside write on the next track it coupled 12 fF to it.
    for index, x1 in ((3, fines.x), (6, fines.end), (14, fines.x)):
        box(top, "m1", gate.end - 200, ROW_M + track(index) - 115, x1 + 200, ROW_M + track(index) + 115)

    # Take the fine code to the retiming flops, and the unit lines from them to the fine stage
    for bit in range(3):
        d = retimes.pin("d", 4, dx=2750, k=2 - bit)
        join(top, f"fine_code{bit}", [fines.pin("q", k=bit), d, (d[0], ya(9))], over(ROW_A, 2 + bit))
    for bit, kind, net, i in ((0, "line", "l0", 3), (0, "lineb", "lb0", 5), (1, "line", "l1", None),
                              (1, "lineb", "lb1", 4), (2, "line", "l2", None), (2, "lineb", "lb2", 5)):
        start = retimes.pin(kind, k=2 - bit)
        x0, x1, y = fine_flops.at(net)
        end = (min(max(start[0], X_FINE + x0 + 300), X_FINE + x1 - (800 if kind == "line" else 300)), ROW_B + y)
        join(top, net, [start, end], None if i is None else over(ROW_A, i))

    # Wire the code register from the pin buffers and Gray gates to the pipeline register
    trunk = {"d0": 5, "d1": 0, "d2": 1, "d3": 2, "d4": 3, "d5": 4, "d6": 5,
             "cb0": 0, "cb1": 1, "cb2": 2, "cb3": 3, "cb4": 4, "cb5": 6, "cb6": 7}
    for bit in range(7):
        d = registers.pin("d", 1, dx=350, k=bit)
        if bit < 3:
            source = [codes.pin(f"cab{bit}")]
        else:
            dx = 14300 + 7200 * (bit - 3) if bit < 6 else 31980
            source = [codes.pin(f"gray{bit}", 2, dx=dx)] + ([codes.pin(f"gray{bit}", 8, dx=dx)] if bit < 6 else [])
        join(top, f"d{bit}", [d, (d[0], ya(9))] + source, over(ROW_M, trunk[f"d{bit}"]))
    for bit in range(7):
        if bit < 3:
            d = fines.pin("d", 0, dx=780, k=bit)
            pins = [d, (d[0], ROW_M + track(10)), registers.pin("x", dx=6000, k=bit)]
        else:
            d = coarses.pin("d", 0, dx=410, k=bit - 3)
            pins = [d, (d[0], ROW_M + track(9)), registers.pin("y", dx=8750, k=bit)]
        join(top, f"cb{bit}", pins, over(ROW_M, trunk[f"cb{bit}"]))

    # Wire the pipeline register to the predecode gates
    trunk = {"coarse3": 6, "coarseb3": 7, "coarseb4": 8, "coarse4": 2, "coarse5": 3, "coarseb5": 4, "coarse6": 5,
             "coarseb6": 6}
    for bit in range(3, 7):
        for net, pin in ((f"coarse{bit}", "q"), (f"coarseb{bit}", "qb")):
            pins = [coarses.pin(pin, dx=16700 if pin == "q" else 19100, k=bit - 3)]
            for i, name in enumerate(order):
                inputs_of = NETS[("dqs_delay_line", f"xpre_{name}")][:2]
                for port, dx, wanted in (("a", 3800, inputs_of[0]), ("b", 7600, inputs_of[1])):
                    if wanted == net:
                        pins.append(predecodes.pin(port, dx=dx, k=i))
            join(top, net, pins, over(ROW_A, trunk[net]))

    # Label the ports on their metal
    y = ya(1)
    box(top, "m1", -2880, y - 115, 2520, y + 115)
    label(top, "m1", "in", -2880, y - 115, -1880, y + 115)
    x0, x1, y = out.rowcell.at("out")
    label(top, "m1", "out", X_OUT + x0, ROW_B - y - 115, X_OUT + x1, ROW_B - y + 115)
    for bit in range(7):
        x0, x1, y = codes.rowcell.at(f"code{bit}")
        label(top, "m1", f"code{bit}", codes.x + x0, y - 115, codes.x + x1, y + 115)
    x = sync.x + 780
    join(top, "load", [(x, ya(0)), (x, ya(10))])
    label(top, "m1", "load", x - 200, ya(0) - 115, x + 200, ya(0) + 115)

    # Draw the rows and the supply straps
    x_start = -7000
    frame(top, x_start, x_end, ROW_M)
    frame(top, x_start, x_end, ROW_B, mirror=True)
    frame(top, x_start, x_end, ROW_B)
    for net, x0, rails in (("vss", x_start + 500, (ROW_M, ROW_B)), ("vdd", x_start + 2000, (ROW_A, 3 * H))):
        label(top, "m2", net, x0, ROW_M - 400, x0 + 1000, 3 * H + 400)
        for y in rails:
            for x in (x0 + 250, x0 + 750):
                via1(top, x, y)
    return top


if __name__ == "__main__":
    cell = build()
    layout.write(sys.argv[1])
    box = cell.dbbox()
    print(f"layout: {sys.argv[1]}, {box.width():.1f} x {box.height():.1f} um")
