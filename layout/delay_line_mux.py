# Multiplexer tree and fine stage
from delay_line_kit import *

# Rows, bottom to top: C (mirrored) and B share a VSS rail, A holds the NAND4 gates
XL, XR = 3000, 115000
WNA, WPA = 920, 2400
WNB, WPB = 2000, 4000
HA = 510 + WNA + 800 + WPA + 510
HB = 510 + WNB + 800 + WPB + 510
MIDA = 510 + WNA + 400
MIDB = 510 + WNB + 400
YC = 400
YB = YC + HB
YA = YB + HB + 1500
YPIN = YA + HA + 300
PX = 114800

# NAND4 cell: stacks of 4000, even ones as drawn, odd ones mirrored
X0 = XL
NAND_W = 28000
SLICE = 7000
STACKS = [9715, 14285, 18715, 23285]
TRACK_Y = [3120 + 400 * t for t in range(4)]
MX2_Y = 2330
SHIELD_Y = 2720
SHIELD_X = 1500
EXIT_X = 23000

# Wire levels in row B, above its VSS rail
B_LOW, B_OUT, B_PASS, B_B, B_A = 400, 930, 1400, 2400, 3510

# Fine stage
MXD_X = 96500
UNIT_W = 1500
UNIT_L = 620
UNIT0 = MXD_X + 5300
BITS = [0, 1, 1, 2, 2, 2, 2]
FB_Y = [YB - 7450, YB - 5950, YB - 4450]
F_Y = [YB + 7450, YB + 5950, YB + 4450]

# Matching trims, set from the extracted capacitance. Met2 stubs and drops load less
# per micron than the met1 tracks, and the NOR2 and mx3 wires see different neighbours.
STUB_WEIGHT = 0.5
TRACK_TRIM = [330, -370, 300, 0]
MX3_TRIM = 8700
NOR_TRIM = [400, 1300]

M90 = db.Trans.M90
M0 = db.Trans.M0


class Frame(Row):
    """Row coordinates for a cell, without rails or taps (drawn once per row)."""

    def __init__(self, cell, wn, wp):
        self.cell, self.x0, self.y0 = cell, 0, 0
        self.wn, self.wp = wn, wp
        self.yn0 = 510
        self.yn1 = self.yn0 + wn
        self.ymid = self.yn1 + 400
        self.yp0 = self.yn1 + 800
        self.yp1 = self.yp0 + wp
        self.h = self.yp1 + 510
        self.yvdd = self.h

    def p_low(self, x, w, l=150, s_rail=False):
        """PMOS standing on the PMOS line next to the middle line, to keep the
        output strip and the gate short."""
        d = mos(self.cell, x, self.yp0, w, l, gate="down", gext=(self.yp0 - ENDCAP) - (self.ymid - 165))
        if s_rail:
            sx0, _, sx1, sy1 = d["s"]
            box(self.cell, "li", sx0, sy1 - 170, sx1, self.yvdd)
        return d


def place(parent, child, x, y, mirror=None, n=1, pitch=0):
    t = db.Trans(x, y) if mirror is None else db.Trans(mirror, x, y)
    if n == 1:
        parent.insert(db.CellInstArray(child.cell_index(), t))
    else:
        parent.insert(db.CellInstArray(child.cell_index(), t, db.Vector(pitch, 0), db.Vector(0, 0), n, 1))


def m2v(cell, x, y0, y1):
    box(cell, "m2", x - 100, y0, x + 100, y1)


def m2h(cell, x0, x1, y):
    box(cell, "m2", x0, y - 100, x1, y + 100)


def m2path(cell, points):
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if ya == yb:
            m2h(cell, min(xa, xb) - 100, max(xa, xb) + 100, ya)
        else:
            m2v(cell, xa, min(ya, yb) - 100, max(ya, yb) + 100)


def path_len(points):
    return sum(abs(xb - xa) + abs(yb - ya) for (xa, ya), (xb, yb) in zip(points, points[1:]))


def strip(cell, x, y0, y1):
    mcon(cell, x, y0)
    mcon(cell, x, y1)
    box(cell, "m1", x - 85, y0, x + 85, y1)


def rails_cell(name, wn, wp):
    c = layout.create_cell(name)
    Row(c, XL, 0, XR, wn, wp)
    return c


def stack_cell():
    """Four series NMOS; the one on the output has its PMOS above it."""
    c = layout.create_cell("dl_mux_mxb_stack")
    f = Frame(c, WNA, WPA)

    # Draw the series NMOS and their gate pads
    for m in range(4):
        x = 135 + 1000 * m
        f.n(x, WNA, s_rail=(m == 0))
        f.gate(x + SD)
        if m < 3:
            box(c, "li", x + 495, 885, x + 1000 + 235, 1055)

    # Add the PMOS and the output strip
    f.p(3135, WPA, s_rail=True)
    strip(c, 3715, 970, MX2_Y)
    return c


def pad_x(j, s):
    """Gate pad of slot s (0 at the rail end) of stack j, in NAND4 coordinates."""
    return STACKS[j] + 285 + 1000 * s if j % 2 == 0 else STACKS[j] + 3715 - 1000 * s


def slot_of(j, t):
    return (j + 3 - t) % 4


def track_spans():
    """Stretch each input track so that drop, track and stubs load every input alike."""
    need = []
    for t in range(4):
        xs = [pad_x(j, slot_of(j, t)) for j in range(4)]
        xs += [3500 + SLICE * t, NAND_W - 3500 - SLICE * t]
        need.append((min(xs) - 130, max(xs) + 130))
    fixed = [STUB_WEIGHT * ((YPIN - YA - TRACK_Y[t]) + 4 * (TRACK_Y[t] - MIDA)) for t in range(4)]
    total = max(need[t][1] - need[t][0] + fixed[t] for t in range(4))
    spans = []
    for t in range(4):
        length = g5(total - fixed[t]) + TRACK_TRIM[t]
        x0 = min(need[t][0], NAND_W - 70 - length)
        assert x0 >= 70 and x0 + length >= need[t][1]
        spans.append((x0, x0 + length))
    return spans


def nand4_cell(stack):
    c = layout.create_cell("dl_mux_mxb")

    # Place the stacks in mirrored pairs that share the output
    for j, o in enumerate(STACKS):
        if j % 2 == 0:
            place(c, stack, o, 0)
        else:
            place(c, stack, o + 4000, 0, M90)
    box(c, "m1", STACKS[0] + 3715 - 85, MX2_Y - 85, STACKS[3] + 285 + 85, MX2_Y + 85)

    # Draw the input tracks
    for t, (x0, x1) in enumerate(track_spans()):
        box(c, "m1", x0, TRACK_Y[t] - 90, x1, TRACK_Y[t] + 90)

    # Shield the outer tracks so that every input has two like neighbours
    box(c, "m1", SHIELD_X - 130, SHIELD_Y - 90, NAND_W - 70, SHIELD_Y + 90)
    box(c, "m1", 70, TRACK_Y[3] + 310, NAND_W - 70, HA - 240)
    return c


def pair_cell(name, wn, wp, nmos_stacks, yn, width=None):
    """Two swapped series stacks beside two parallel devices: the NOR2 of level c or the
    NAND2 of level d. Input a drives columns 1 and 2, b drives 0 and 3, and the output
    is on the drains of columns 1 and 3."""
    c = layout.create_cell(name)
    f = Frame(c, WNB, WPB)
    xs = [135 + 1000 * m for m in range(4)]

    # Draw the stacks and the parallel devices
    if nmos_stacks:
        for m in range(4):
            f.n(xs[m], wn, s_rail=(m in (0, 2)))
        for m in (1, 3):
            f.p_low(xs[m], wp, s_rail=True)
        yj = 1300
    else:
        for m in range(4):
            f.p_low(xs[m], wp, s_rail=(m in (0, 2)))
        for m in (1, 3):
            f.n(xs[m], wn, s_rail=True)
        yj = f.yp0 + wp - 400
    for m in (0, 2):
        box(c, "li", xs[m] + 495, yj - 85, xs[m + 1] + 235, yj + 85)

    # Join the output drains
    for m in (1, 3):
        strip(c, xs[m] + 580, yn, f.yp0 + 290)
    box(c, "m1", xs[1] + 495, yn - 85, xs[3] + 665, yn + 85)

    # Contact the gates and tie the two a gates in li1
    f.gate(xs[0] + SD)
    f.gate(xs[1] + SD)
    polycon(c, xs[2] + SD + 75, f.ymid)
    box(c, "li", xs[1] + SD - 10, f.ymid - 85, xs[2] + SD + 160, f.ymid + 85)
    f.gate(xs[3] + SD)

    # Run the output along the middle line to the right edge
    if width:
        box(c, "m1", xs[3] + 495, f.ymid - 85, width, f.ymid + 85)
    return c


def inverter_cell(name, wn, wp, x, out_to=None):
    """One inverter. With out_to the output runs on met1 to that x, otherwise the input
    comes in on met1 from the left edge."""
    c = layout.create_cell(name)
    f = Frame(c, WNB, WPB)
    f.n(x, wn, s_rail=True)
    if wp < WPB:
        f.p_low(x, wp, s_rail=True)
        ys = (f.yn0 + wn - 260, f.yp0 + 190)
    else:
        f.p(x, wp, s_rail=True)
        ys = (f.yn0 + wn // 2, f.yp1 - wp // 2)
    gx, _ = f.gate(x + SD)
    dx = x + 580
    strip(c, dx, *ys)
    if out_to:
        box(c, "m1", dx - 85, f.ymid - 85, out_to, f.ymid + 85)
    else:
        box(c, "m1", 0, f.ymid - 85, gx, f.ymid + 85)
    return c


def unit_cell():
    """One NMOS and one PMOS load, 0.42/0.62, on a shared gate."""
    c = layout.create_cell("dl_mux_unit")
    f = Frame(c, WNB, WPB)
    x, l, w = 150, UNIT_L, 420

    # Draw both devices next to the middle line
    yn = f.yn1 - w
    mos(c, x, yn, w, l, gate="up", gext=f.ymid + 165 - (f.yn1 + ENDCAP))
    mos(c, x, f.yp0, w, l, gate="down", gext=(f.yp0 - ENDCAP) - (f.ymid - 165))

    # Short source to drain on each
    xs, xd = x + 150, x + SD + l + 140
    for y in (yn + w // 2, f.yp0 + w // 2):
        mcon(c, xs, y)
        mcon(c, xd, y)
        box(c, "m1", xs, y - 85, xd, y + 85)

    # Contact the gate onto a line that abuts the next unit
    xg = x + SD + l // 2
    polycon(c, xg, f.ymid)
    mcon(c, xg, f.ymid)
    box(c, "m1", 0, f.ymid - 85, UNIT_W, f.ymid + 85)
    return c


def build():
    top = layout.create_cell("dl_mux")
    pins = {}

    def edge_pin(name, x, y):
        via2(top, x, y)
        pin(top, "m3", name, x - 250, y - 250, x + 250, y + 250)
        pins[name] = (x, y)

    # Place the rails and draw the straps
    ra = rails_cell("dl_mux_rails_a", WNA, WPA)
    rb = rails_cell("dl_mux_rails_b", WNB, WPB)
    place(top, ra, 0, YA)
    place(top, rb, 0, YB)
    place(top, rb, 0, YB, M0)
    ytop = YPIN + 250
    pin(top, "m2", "vss", 0, 0, 1000, ytop)
    pin(top, "m2", "vdd", 1600, 0, 2600, ytop)
    for y in (YA, YB):
        box(top, "m1", 0, y - 240, XL, y + 240)
        for x in (250, 750):
            via(top, x, y)
    for y in (YA + HA, YB + HB, YC):
        box(top, "m1", 1600, y - 240, XL, y + 240)
        for x in (1850, 2350):
            via(top, x, y)
    print("layout: multiplexer rails placed")

    # Place the NAND4 gates, odd ones mirrored so that each pair faces its NOR2
    nand = nand4_cell(stack_cell())
    place(top, nand, X0, YA, n=2, pitch=2 * NAND_W)
    place(top, nand, X0 + 2 * NAND_W, YA, M90, n=2, pitch=2 * NAND_W)
    origin = []
    for g in range(4):
        xg = X0 + NAND_W * g
        if g % 2 == 0:
            origin.append(lambda lx, xg=xg: xg + lx)
        else:
            origin.append(lambda lx, xg=xg: xg + NAND_W - lx)

    # Tie the lower shields to VDD
    for g in range(4):
        xs = origin[g](SHIELD_X)
        via(top, xs, YA + SHIELD_Y)
        via(top, xs, YA + HA)
        m2v(top, xs, YA + SHIELD_Y, YA + HA)

    # Drop each mx1 pin to its track and stub the track down to its four gates
    for g in range(4):
        for t in range(4):
            k = 4 * g + t
            xk = X0 + 3500 + SLICE * k
            edge_pin("mx1_%d" % k, xk, YPIN)
            m2v(top, xk, YA + TRACK_Y[t], YPIN)
            via(top, xk, YA + TRACK_Y[t])
            for j in range(4):
                xp = origin[g](pad_x(j, slot_of(j, t)))
                via(top, xp, YA + MIDA)
                via(top, xp, YA + TRACK_Y[t])
                m2v(top, xp, YA + MIDA, YA + TRACK_Y[t])
    print("layout: multiplexer NAND4 row placed")

    # Place each NOR2 midway between its NAND4 outputs and wire mx2
    nor = pair_cell("dl_mux_mxc", 840, 1680, nmos_stacks=False, yn=B_OUT)
    exits = [origin[g](EXIT_X) for g in range(4)]
    nor_x = []
    for c in range(2):
        xa, xb = exits[2 * c], exits[2 * c + 1]
        xn = g5((xa + xb - 1570 + 3 * (MIDB - B_B)) / 2) + NOR_TRIM[c]
        nor_x.append(xn)
        place(top, nor, xn, YB)
        via(top, xa, YA + MX2_Y)
        via(top, xb, YA + MX2_Y)
        m2path(top, [(xa, YA + MX2_Y), (xa, YB + B_A), (xn + 1285, YB + B_A), (xn + 1285, YB + MIDB)])
        m2path(top, [(xb, YA + MX2_Y), (xb, YB + B_B), (xn + 285, YB + B_B)])
        for xp in (xn + 285, xn + 1285, xn + 3285):
            via(top, xp, YB + MIDB)
        for xp in (xn + 285, xn + 3285):
            m2v(top, xp, YB + B_B, YB + MIDB)
        via(top, xn + 3715, YB + B_OUT)

    # Place the last stage and wire mx3_0 under the second NOR2
    mxd = pair_cell("dl_mux_mxd", 1600, 3200, nmos_stacks=True, yn=1800, width=UNIT0 - MXD_X)
    place(top, mxd, MXD_X, YB)
    for xp in (MXD_X + 285, MXD_X + 1285, MXD_X + 3285):
        via(top, xp, YB + MIDB)
    x_climb, x_jog = 92600, 93150
    mx3_0 = [(nor_x[0] + 3715, YB + B_OUT), (40000, YB + B_OUT), (40000, YB + B_PASS),
             (x_climb, YB + B_PASS), (x_climb, YB + B_A), (MXD_X + 1285, YB + B_A),
             (MXD_X + 1285, YB + MIDB)]
    m2path(top, mx3_0)

    # Detour mx3_1 back along the rail so that it matches mx3_0
    tail = [(x_jog, YB + B_LOW), (x_jog, YB + B_B), (MXD_X + 3285, YB + B_B)]
    x_start = nor_x[1] + 3715
    rest = path_len(tail) + 2 * (MIDB - B_B) + (B_OUT - B_LOW)
    x_turn = g5((x_start + x_jog + rest - path_len(mx3_0) - MX3_TRIM) / 2)
    m2path(top, [(x_start, YB + B_OUT), (x_turn, YB + B_OUT), (x_turn, YB + B_LOW)] + tail)
    for xp in (MXD_X + 285, MXD_X + 3285):
        m2v(top, xp, YB + B_B, YB + MIDB)
    print("layout: multiplexer NOR2 pair and last stage placed")

    # Place the fine inverter under the bus and the units in both rows
    fine = inverter_cell("dl_mux_fine_inv", 1200, 2400, 350, out_to=1500)
    out = inverter_cell("dl_mux_out_inv", 2000, 4000, 500)
    unit = unit_cell()
    place(top, fine, UNIT0 - 1500, YB, M0)
    xbus = UNIT0 - 1000
    via(top, xbus, YB + MIDB)
    via(top, xbus, YB - MIDB)
    m2v(top, xbus, YB - MIDB, YB + MIDB)
    place(top, unit, UNIT0, YB, n=7, pitch=UNIT_W)
    place(top, unit, UNIT0, YB, M0, n=7, pitch=UNIT_W)
    uend = UNIT0 + 7 * UNIT_W
    place(top, out, uend, YB, M0)

    # Run each unit column's code lines straight to its bit's line
    yns = 510 + WNB - 210
    yps = 510 + WNB + 800 + 210
    for i, b in enumerate(BITS):
        xl = UNIT0 + UNIT_W * i + 300
        xr = UNIT0 + UNIT_W * i + 150 + SD + UNIT_L + 140
        for y in (YB + yns, YB - yns):
            via(top, xl, y)
        for y in (YB + yps, YB - yps):
            via(top, xr, y)
        m2v(top, xl, FB_Y[b] - 100, YB + yns)
        m2v(top, xr, YB - yps, F_Y[b] + 100)
    for b in range(3):
        first = BITS.index(b)
        m2h(top, UNIT0 + UNIT_W * first + 200, PX, FB_Y[b])
        m2h(top, UNIT0 + UNIT_W * first + 1100, PX, F_Y[b])
        edge_pin("fineb%d" % b, PX, FB_Y[b])
        edge_pin("fine%d" % b, PX, F_Y[b])

    # Bring bus, fine_a and out to the right edge
    for name, y in (("bus", YB + MIDB), ("fine_a", YB - MIDB)):
        via(top, uend + 100, y)
        m2h(top, uend - 30, PX, y)
        edge_pin(name, PX, y)
    xo, yo = uend + 1080, YB - 1300
    via(top, xo, yo)
    m2h(top, xo - 130, PX, yo)
    edge_pin("out", PX, yo)
    print("layout: fine stage placed")

    return top, pins
