# Code register, its synchronizer and the fine retiming
from delay_line_kit import *

PITCH = 1200
TRACK0 = 500
TRACK_PITCH = 400
MEDIUM = (1260, 2520)
LARGE = (4000, 8000)


def track_y(i):
    return TRACK0 + TRACK_PITCH * i


def track_count(template):
    wn, wp = template
    height = 1820 + wn + wp
    return (height - 2 * TRACK0) // TRACK_PITCH + 1


def mcon_only(cell, xc, yc):
    box(cell, "mcon", xc - 85, yc - 85, xc + 85, yc + 85)
    box(cell, "li", xc - 85, yc - 85, xc + 85, yc + 85)


def m1_track(cell, xa, xb, y):
    x0, x1 = min(xa, xb) - 145, max(xa, xb) + 145
    if x1 - x0 < 400:
        x0, x1 = (x0 + x1) // 2 - 200, (x0 + x1) // 2 + 200
    box(cell, "m1", x0, y - 115, x1, y + 115)


def via12(cell, xc, yc):
    # The met1 pad is wide along the track and the met2 pad along the strap, so a via
    # fits between two tracks of other nets.
    box(cell, "via", xc - 75, yc - 75, xc + 75, yc + 75)
    box(cell, "m1", xc - 160, yc - 130, xc + 160, yc + 130)
    box(cell, "m2", xc - 130, yc - 160, xc + 130, yc + 160)


def m2_wire(cell, x0, y0, x1, y1):
    box(cell, "m2", min(x0, x1) - 130, min(y0, y1) - 130, max(x0, x1) + 130, max(y0, y1) + 130)


class ColumnCell:
    """A row of transistor columns on a 1.2 um pitch.

    Each column holds an NMOS, a PMOS or both on one gate, with the gate contacted in the gap
    to the next column. Sources, drains and gates rise in li1 columns to horizontal met1 tracks
    on a 0.4 um pitch. Nets named in flex get li1 columns that span a band of tracks, so the
    parent can tap them on whichever track its own wiring uses. With core set, the devices hug
    the middle line instead of the rails, which keeps the gates short in a tall row."""

    def __init__(self, name, template, columns, tracks, flex=(), flex_range=None, core=False,
                 supply_tracks=None):
        self.cell = layout.create_cell(name)
        self.width = len(columns) * PITCH
        wn, wp = template
        row = Row(self.cell, 0, 0, self.width, wn, wp)
        self.row = row
        self.height = row.h
        self.ntracks = track_count(template)
        top_track = track_y(self.ntracks - 1)
        self.segments = []
        c = self.cell

        for k, (gate, nmos, pmos) in enumerate(columns):
            x = k * PITCH + 200
            dn = dp = None
            if nmos and core:
                dn = mos(c, x, row.yn1 - nmos[0], nmos[0], gate="up", gext=row.ymid + 165 - row.yn1 - ENDCAP)
            elif nmos:
                dn = row.n(x, nmos[0])
            if pmos and core:
                dp = mos(c, x, row.yp0, pmos[0], gate="down", gext=row.yp0 - ENDCAP - row.ymid + 165)
            elif pmos:
                dp = row.p(x, pmos[0])

            # contact the gate in the column gap
            xg = x + 920
            box(c, "poly", x + SD, row.ymid - 75, xg, row.ymid + 75)
            polycon(c, xg, row.ymid)
            self.segments.append([gate, xg, row.ymid - 170, row.ymid + 170, True])

            # collect source and drain columns
            for side, key in ((1, "s"), (2, "d")):
                nnet = nmos[side] if nmos else None
                pnet = pmos[side] if pmos else None
                xc = (dn or dp)[key][0] + 85
                if nnet and nnet == pnet:
                    self.segments.append([nnet, xc, dn[key][1], dp[key][3], True])
                    continue
                if nnet:
                    y0, y1 = dn[key][1], dn[key][3]
                    if nnet == "vss":
                        y0 = 0
                    self.segments.append([nnet, xc, y0, y1, not pmos])
                if pnet:
                    y0, y1 = dp[key][1], dp[key][3]
                    if pnet == "vdd":
                        y1 = self.height
                    self.segments.append([pnet, xc, y0, y1, not nmos])

        # stretch flexible terminals over a band of tracks
        lo, hi = flex_range or (0, self.ntracks - 1)
        for seg in self.segments:
            if seg[0] in flex and seg[4]:
                seg[2] = min(seg[2], track_y(lo) - 85)
                seg[3] = max(seg[3], track_y(hi) + 85)

        # draw the internal tracks
        spans = {}
        for net, index in tracks.items():
            y = track_y(index)
            xs = []
            for seg in self.segments:
                if seg[0] == net:
                    seg[2] = min(seg[2], y - 85)
                    seg[3] = max(seg[3], y + 85)
                    mcon_only(c, seg[1], y)
                    xs.append(seg[1])
            assert xs, net
            m1_track(c, min(xs), max(xs), y)
            spans.setdefault(index, []).append((min(xs) - 145, max(xs) + 145, net))
        for index, items in spans.items():
            items.sort()
            for a, b in zip(items, items[1:]):
                assert a[1] + 140 <= b[0], (name, index, a, b)

        # strap the supply columns to the rails in met2
        # Devices against the middle line of a tall row are far from their rail, so the li1
        # tie is shorted out by met2 from the nearest free track.
        if supply_tracks:
            for seg in self.segments:
                if seg[0] not in ("vss", "vdd"):
                    continue
                xc = seg[1]
                y = track_y(supply_tracks[0 if seg[0] == "vss" else 1])
                y_rail = 0 if seg[0] == "vss" else self.height
                mcon_only(c, xc, y)
                via12(c, xc, y)
                m2_wire(c, xc, y, xc, y_rail)
                via12(c, xc, y_rail)

        # draw li1 columns and check nets sharing an x
        for seg in self.segments:
            net, xc, y0, y1 = seg[:4]
            box(c, "li", xc - 85, y0, xc + 85, y1)
        for i, a in enumerate(self.segments):
            for b in self.segments[i + 1:]:
                if a[1] == b[1] and a[0] != b[0]:
                    assert a[3] + 170 <= b[2] or b[3] + 170 <= a[2], (name, a, b)

    def terminals(self, net):
        """li1 columns of a net: (x, y0, y1) in cell coordinates."""
        return [(s[1], s[2], s[3]) for s in self.segments if s[0] == net]



def static_flop(name, template, sizes):
    """Master-slave flop with clocked feedback on sync2/sync2b."""
    tm, im, ts, inv = sizes
    top = track_count(template) - 1
    columns = [
        ("sync2b", (tm, "d", "m"), (420, "fmp", "m")),
        ("sync2", (420, "m", "fmn"), (tm, "m", "d")),
        ("mq", (420, "fmn", "vss"), (420, "fmp", "vdd")),
        ("m", (im[0], "vss", "mq"), (im[1], "vdd", "mq")),
        ("sync2", (ts, "mq", "s"), (420, "fsp", "s")),
        ("sync2b", (420, "s", "fsn"), (ts, "s", "mq")),
        ("q", (420, "fsn", "vss"), (420, "fsp", "vdd")),
        ("s", (inv[0], "vss", "q"), (inv[1], "vdd", "q")),
    ]
    tracks = {"fmn": 0, "fsn": 0, "fmp": top, "fsp": top, "d": 2, "mq": 2, "m": 1, "s": 1, "q": 3,
              "sync2": 4, "sync2b": 5}
    return ColumnCell(name, template, columns, tracks, flex=("s", "q"))


def clocked_flop(name, sizes, sin=None):
    """Flop of the bus/fine_a domain, with no feedback.

    The two bus devices share a column. The fine_a devices get a column each, because pairing
    both pass gates leaves no order of tracks that the split li1 columns can reach. The clocked
    columns come first to keep the clock runs short."""
    tm, im, ts, inv = sizes
    columns = [
        ("bus", (tm, "d", "m"), (ts, "x", "mq")),
        ("fine_a", None, (tm, "d", "m")),
        ("fine_a", (ts, "mq", "x"), None),
        ("m", (im[0], "vss", "mq"), (im[1], "vdd", "mq")),
        ("x", (inv[0], "vss", "q"), (inv[1], "vdd", "q")),
    ]
    tracks = {"d": 6, "m": 7, "bus": 9, "mq": 11, "x": 12, "fine_a": 14}
    if sin:
        columns.append(("q", (sin[0], "vss", "qb"), (sin[1], "vdd", "qb")))
        tracks["q"] = 15
    return ColumnCell(name, LARGE, columns, tracks, flex=("d", "q", "qb"),
                      flex_range=(6, 20), core=True, supply_tracks=(5, 21))


def make_cells():
    cells = {}

    # draw the code input buffer
    cells["buf"] = ColumnCell("dl_control_buf", MEDIUM, [
        ("code", (420, "vss", "cab"), (840, "vdd", "cab")),
        ("cab", (420, "vss", "ca"), (840, "vdd", "ca")),
    ], {"cab": 2}, flex=("code", "cab", "ca"))

    # draw the gray code xor and inverter
    cells["xor"] = ColumnCell("dl_control_xor", MEDIUM, [
        ("ab", (420, "gray", "d1"), (840, "vdd", "u0")),
        ("b", (420, "d0", "vss"), (840, "u0", "gray")),
        ("a", (420, "gray", "d0"), (840, "vdd", "u1")),
        ("bb", (420, "d1", "vss"), (840, "u1", "gray")),
    ], {"d1": 0, "d0": 1, "u0": 11, "u1": 11, "gray": 2}, flex=("a", "ab", "b", "bb"))

    cells["inv"] = ColumnCell("dl_control_inv", MEDIUM, [
        ("a", (420, "vss", "y"), (840, "vdd", "y")),
    ], {}, flex=("a", "y"))

    # draw the predecode nand
    cells["nand"] = ColumnCell("dl_control_nand", MEDIUM, [
        ("y", (1260, "vss", "s0"), (2520, "vdd", "out")),
        ("x", (1260, "s0", "out"), (2520, "vdd", "out")),
    ], {"s0": 1, "out": 4}, flex=("x", "y", "out"))

    # draw the register flops of both sizes
    cells["flop_a"] = static_flop("dl_control_flop_a", MEDIUM, (420, (420, 840), 420, (420, 840)))
    cells["flop_b"] = static_flop("dl_control_flop_b", MEDIUM, (420, (840, 1680), 1260, (1260, 2520)))

    # draw the synchronizer and retiming flops
    cells["sync1"] = clocked_flop("dl_control_sync1", (420, (420, 840), 420, (840, 1680)))
    cells["sync2"] = clocked_flop("dl_control_sync2", (420, (840, 1680), 1510, (3020, 6050)), sin=(3020, 6050))
    cells["fine0"] = clocked_flop("dl_control_fine0", (420, (420, 840), 1260, (2000, 4000)))
    cells["fine1"] = clocked_flop("dl_control_fine1", (420, (420, 840), 1680, (2200, 4400)))
    cells["fine2"] = clocked_flop("dl_control_fine2", (420, (420, 840), 1680, (1680, 3360)))

    # draw the fine code line drivers
    cells["drivers"] = ColumnCell("dl_control_drivers", LARGE, [
        ("fineb0", (3000, "vss", "fine0"), (6000, "vdd", "fine0")),
        ("finep0", (3000, "vss", "fineb0"), (6000, "vdd", "fineb0")),
        ("fineb1", (3000, "vss", "fine1"), (6000, "vdd", "fine1")),
        ("finep1", (3000, "vss", "fineb1"), (6000, "vdd", "fineb1")),
        ("fineb2", (4000, "vss", "fine2"), (8000, "vdd", "fine2")),
        ("finep2", (4000, "vss", "fineb2"), (8000, "vdd", "fineb2")),
    ], {"fineb0": 13, "fineb1": 13, "fineb2": 13},
        flex=("finep0", "finep1", "finep2"),
        flex_range=(6, 20), core=True, supply_tracks=(5, 19))
    return cells


def build():
    cells = make_cells()
    top = layout.create_cell("dl_control")
    pins = {}
    margin = 2500
    gap = 1100

    # stack the rows, leaving room for a via between rails
    rows = [400]
    for kind in ("flop_a", "nand", "flop_b"):
        rows.append(rows[-1] + cells[kind].height + gap)
    row_cells = ([], [], [], [])
    at = {}

    def put(row, names, kind, x, pitch=0):
        cell = cells[kind]
        pitch = pitch or cell.width
        top.insert(db.CellInstArray(cell.cell.cell_index(), db.Trans(x, rows[row]),
                                    db.Vector(pitch, 0), db.Vector(0, 0), len(names), 1))
        for k, name in enumerate(names):
            at[name] = (x + k * pitch, rows[row], cell)
            row_cells[row].append(name)
        return x + len(names) * pitch

    # place register bits 0 to 2 behind their buffers
    pair = cells["buf"].width + cells["flop_a"].width
    put(0, ["buf0", "buf1", "buf2"], "buf", margin, pair)
    put(0, ["b0", "b1", "b2"], "flop_a", margin + cells["buf"].width, pair)
    row_cells[0].sort(key=lambda name: at[name][0])

    # place predecode, buffers 3 to 6 and gray code
    # The gates sit 0.6 um right of the margin so that the cbb4 and cb6 runs on row 3 clear each other.
    x = put(1, ["lo0", "lo1", "lo2", "lo3", "hi0", "hi1", "hi2", "hi3"], "nand", margin + 600)
    x = put(1, ["buf3"], "buf", x)
    step = cells["buf"].width + cells["xor"].width
    put(1, ["buf4", "buf5", "buf6"], "buf", x, step)
    put(1, ["gx3", "gx4", "gx5"], "xor", x + cells["buf"].width, step)
    put(1, ["gi6"], "inv", at["gx5"][0] + cells["xor"].width)
    row_cells[1].sort(key=lambda name: at[name][0])

    # place register bits 3 to 6
    put(2, ["b3", "b4", "b5", "b6"], "flop_b", margin)

    # place line drivers, fine retiming and synchronizer
    x = margin
    for name in ("drivers", "fine0", "fine1", "fine2", "sync1", "sync2"):
        x = put(3, [name], name, x)

    # bridge the rail li1 across cell seams
    right = 0
    for row, names in enumerate(row_cells):
        x0 = at[names[0]][0]
        x1 = at[names[-1]][0] + at[names[-1]][2].width
        right = max(right, x1)
        for yr in (rows[row], rows[row] + at[names[0]][2].height):
            box(top, "li", x0 + 35, yr - 85, x1 - 35, yr + 85)

    def ty(row, i):
        return rows[row] + track_y(i)

    def col(name, net, which=0):
        """x of the li1 column of a cell terminal, in section coordinates."""
        x0, _, cell = at[name]
        xs = sorted(t[0] for t in cell.terminals(net))
        return x0 + xs[which]

    def tap(x, y):
        mcon_only(top, x, y)

    def run(xa, xb, y):
        m1_track(top, xa, xb, y)

    def via(x, y):
        via12(top, x, y)

    def strap(x, ya, yb):
        m2_wire(top, x, ya, x, yb)

    def left_pin(net, y, x_from=1100):
        if x_from == 1100:
            via(1100, y)
        m2_wire(top, 500, y, x_from, y)
        via2(top, 500, y)
        pin(top, "m3", net, 250, y - 250, 750, y + 250)
        pins[net] = (500, y)

    def bottom_pin(net, x, y_to):
        via2(top, x, 450)
        strap(x, 450, y_to)
        pin(top, "m3", net, x - 250, 200, x + 250, 700)
        pins[net] = (x, 450)

    # bring in the code inputs and link each buffer to its flop
    for k in range(7):
        row = 0 if k < 3 else 1
        x = col("buf%d" % k, "code")
        tap(x, ty(row, 1))
        via(x, ty(row, 1))
        bottom_pin("code%d" % k, x, ty(row, 1))
    for k in range(3):
        run(col("buf%d" % k, "cab", 1), col("b%d" % k, "d"), ty(0, 2))

    # wire the gray code inputs on row 2
    links = {
        "cab3": (3, [("buf3", "cab", 1), ("gx3", "ab", 0)]),
        "ca3": (4, [("buf3", "ca", 0), ("gx3", "a", 0)]),
        "cab4": (5, [("buf4", "cab", 1), ("gx3", "bb", 0), ("gx4", "ab", 0)]),
        "ca4": (6, [("buf4", "ca", 0), ("gx3", "b", 0), ("gx4", "a", 0)]),
        "cab5": (3, [("buf5", "cab", 1), ("gx4", "bb", 0), ("gx5", "ab", 0)]),
        "ca5": (4, [("buf5", "ca", 0), ("gx4", "b", 0), ("gx5", "a", 0)]),
        "cab6": (5, [("buf6", "cab", 1), ("gx5", "bb", 0), ("gi6", "a", 0)]),
        "ca6": (6, [("buf6", "ca", 0), ("gx5", "b", 0)]),
    }
    for net, (track, ends) in links.items():
        xs = [col(name, term, which) for name, term, which in ends]
        for x in xs:
            tap(x, ty(1, track))
        run(min(xs), max(xs), ty(1, track))

    # send the gray code along row 2 and up to the flop inputs
    # Each riser lands on its flop's input track, midway between two predecode drops.
    for src, x_src, track, x_dst in (("gx3", 28000, 7, 2850), ("gx4", 36000, 9, 13220),
                                     ("gx5", 43000, 10, 23000), ("gi6", None, 8, 32500)):
        y = ty(1, track)
        if x_src is None:
            x_src = col(src, "y")
            tap(x_src, y)
        else:
            via(x_src, ty(1, 2))
            strap(x_src, ty(1, 2), y)
            via(x_src, y)
        run(x_dst, x_src, y)
        via(x_dst, y)
        strap(x_dst, y, ty(2, 2))
        via(x_dst, ty(2, 2))

    # feed the register outputs along row 3 and down to the predecode gates
    feeds = {
        "cbb3": (6, ("b3", "s", 0), [("lo0", "x"), ("lo2", "x")]),
        "cb3": (7, ("b3", "q", 0), [("lo1", "x"), ("lo3", "x")]),
        "cbb4": (8, ("b4", "s", 0), [("lo0", "y"), ("lo1", "y")]),
        "cb4": (9, ("b4", "q", 0), [("lo2", "y"), ("lo3", "y")]),
        "cbb5": (6, ("b5", "s", 0), [("hi0", "x"), ("hi2", "x")]),
        "cb5": (7, ("b5", "q", 0), [("hi1", "x"), ("hi3", "x")]),
        "cbb6": (10, ("b6", "s", 0), [("hi0", "y"), ("hi1", "y")]),
        "cb6": (8, ("b6", "q", 0), [("hi2", "y"), ("hi3", "y")]),
    }
    for net, (track, source, gates) in feeds.items():
        y = ty(2, track)
        x_src = col(*source)
        tap(x_src, y)
        xs = [x_src]
        for name, term in gates:
            x = col(name, term)
            xs.append(x)
            via(x, y)
            strap(x, y, ty(1, 11))
            via(x, ty(1, 11))
            tap(x, ty(1, 11))
        run(min(xs), max(xs), y)

    # bring the predecode outputs to the left edge
    def out_tap(name, track):
        x = col(name, "out", 1)
        tap(x, ty(1, track))
        return x

    for name, track in (("lo1", 2), ("lo2", 6), ("lo3", 10)):
        x = out_tap(name, track)
        run(1100, x, ty(1, track))
        left_pin(name, ty(1, track))
    for name, track in (("hi0", 6), ("hi1", 10)):
        x = out_tap(name, 4)
        via(x, ty(1, 4))
        strap(x, ty(1, 4), ty(0, track))
        via(x, ty(0, track))
        run(1100, x, ty(0, track))
        left_pin(name, ty(0, track))
    y_low = rows[1] - gap // 2
    y_high = rows[2] - gap // 2
    x = out_tap("hi2", 4)
    via(x, ty(1, 4))
    strap(x, ty(1, 4), y_low)
    via(x, y_low)
    run(1100, x, y_low)
    left_pin("hi2", y_low)

    # take two predecode outputs up and down the margin
    x = out_tap("lo0", 0)
    run(1500, x, ty(1, 0))
    via(1500, ty(1, 0))
    strap(1500, ty(1, 0), ty(0, 2))
    left_pin("lo0", ty(0, 2), 1500)
    x = out_tap("hi3", 8)
    run(1900, x, ty(1, 8))
    via(1900, ty(1, 8))
    strap(1900, ty(1, 8), y_high)
    left_pin("hi3", y_high, 1900)

    # route both clocks to their pins, bus with a short jog in the margin
    flops = ("fine0", "fine1", "fine2", "sync1", "sync2")
    xs = [col(name, "bus") for name in flops]
    run(1500, max(xs), ty(3, 9))
    via(1500, ty(3, 9))
    strap(1500, ty(3, 9), ty(3, 10))
    left_pin("bus", ty(3, 10), 1500)
    xs = [col(name, "fine_a", k) for name in flops for k in (0, 1)]
    run(1100, max(xs), ty(3, 14))
    left_pin("fine_a", ty(3, 14))

    # connect the retimed code to the drivers
    for k, track in ((0, 16), (1, 17), (2, 18)):
        xa, xb = col("drivers", "finep%d" % k), col("fine%d" % k, "q")
        tap(xa, ty(3, track))
        tap(xb, ty(3, track))
        run(xa, xb, ty(3, track))

    # bring the fine code lines to the left edge
    for k, (pin_fine, pin_fineb) in enumerate(((2, 6), (18, 22), (26, 30))):
        x = col("drivers", "fine%d" % k)
        tap(x, ty(3, 15))
        for net, x, track, pin_track in (("fine%d" % k, x, 15, pin_fine),
                                         ("fineb%d" % k, col("drivers", "fineb%d" % k, 1), 13, pin_fineb)):
            via(x, ty(3, track))
            strap(x, ty(3, track), ty(3, pin_track))
            via(x, ty(3, pin_track))
            run(1100, x, ty(3, pin_track))
            left_pin(net, ty(3, pin_track))

    # chain the synchronizer and bring in load
    x = col("sync1", "q")
    tap(x, ty(3, 6))
    run(x, col("sync2", "d", 0), ty(3, 6))
    bottom_pin("load", 29850, ty(3, 6))
    via(29850, ty(3, 6))
    run(29850, col("sync1", "d", 1), ty(3, 6))

    # lift register bits 0 to 2 to the retiming flops
    # Every riser that crosses rows 2 and 3 sits midway between two predecode drops.
    x = col("b0", "s", 1)
    tap(x, ty(0, 7))
    run(10820, x, ty(0, 7))
    via(10820, ty(0, 7))
    strap(10820, ty(0, 7), ty(3, 6))
    via(10820, ty(3, 6))
    x = col("b1", "s", 0)
    tap(x, ty(0, 8))
    run(20420, x, ty(0, 8))
    via(20420, ty(0, 8))
    strap(20420, ty(0, 8), ty(3, 6))
    via(20420, ty(3, 6))
    run(col("fine1", "d", 1), 20420, ty(3, 6))
    x = col("b2", "s", 1)
    tap(x, ty(0, 7))
    via(x, ty(0, 7))
    strap(x, ty(0, 7), ty(3, 20))
    via(x, ty(3, 20))
    x_in = col("fine2", "d", 1)
    tap(x_in, ty(3, 20))
    run(x_in, x, ty(3, 20))

    # distribute sync2 and sync2b to the register rows
    for net, track, x, source in (("sync2", 4, 42100, 19), ("sync2b", 5, 44200, 20)):
        x_out = col("sync2", "q" if net == "sync2" else "qb")
        tap(x_out, ty(3, source))
        run(x_out, x, ty(3, source))
        via(x, ty(3, source))
        strap(x, ty(3, source), ty(0, track))
        for row, bits in ((2, (3, 4, 5, 6)), (0, (0, 1, 2))):
            via(x, ty(row, track))
            xs = [col("b%d" % k, net, j) for k in bits for j in (0, 1)]
            run(min(xs), x, ty(row, track))

    # join every rail to the supply straps on the right edge
    width = right + 3500
    x_vss, x_vdd = width - 2700, width - 1300
    y_top = rows[3] + cells["sync2"].height
    for row, names in enumerate(row_cells):
        x_end = at[names[-1]][0] + at[names[-1]][2].width
        for y, x_strap in ((rows[row], x_vss), (rows[row] + at[names[0]][2].height, x_vdd)):
            box(top, "m1", x_end, y - 240, x_strap + 500, y + 240)
            for dx in (-350, 0, 350):
                box(top, "via", x_strap + dx - 75, y - 75, x_strap + dx + 75, y + 75)
    for net, x_strap in (("vss", x_vss), ("vdd", x_vdd)):
        pin(top, "m2", net, x_strap - 500, rows[0] - 240, x_strap + 500, y_top + 240)

    return top, pins
