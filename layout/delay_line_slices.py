# Tap slices of the DQS delay line
from delay_line_kit import *

PITCH = 7000
OFFSET = 4000
SLICES = 18

# NOR k decodes hi HI[k] and lo LO[k]
HI = [0, 0, 0, 0, 1, 1, 1, 1, 3, 3, 3, 3, 2, 2, 2, 2]
LO = [0, 1, 3, 2, 2, 3, 1, 0, 0, 1, 3, 2, 2, 3, 1, 0]

# row sizes (tallest NMOS, tallest PMOS)
ROW_A = (1800, 2400)
ROW_B = (840, 1680)
ROW_C = (840, 1260)

# vertical plan
YA = 400
YA_VDD = YA + 1820 + sum(ROW_A)
Y_LOW = YA_VDD + 550
Y_MIDA, Y_TAPA, Y_MIDB, Y_TAPB = (Y_LOW + 380 + 700 * i for i in range(4))
Y_UP = Y_TAPB + 380
YB = Y_UP + 550
YC_VDD = YB + 1820 + sum(ROW_B)
YC_VSS = YC_VDD + 1820 + sum(ROW_C)
Y_LINE = [YC_VSS + 1020 + 400 * i for i in range(8)]
Y_IN = Y_LINE[7] + 560

# columns inside a slice
X_TA, X_CAP, X_TB = 0, 1000, 2000
X_NS, X_NT = 3350, 4350
X_I2, X_Y, X_I1, X_X = 3270, 4270, 5270, 6270
X_H, X_LO = 3000, 4000

# clock tracks, jogs and landings
X_MID_UP, X_TAP_UP = X_TA + 580, X_TB + 580
X_MID_JOG, X_TAP_JOG = 2900, 3400
X_MID_PAD, X_TAP_PAD = X_Y + 150, X_X + 580
W2 = 140

# other verticals
X_MX1 = X_NS + 150
X_SEL_NAND = X_NS + 580
X_SELD = X_I1 + 865
X_HI_STUB, X_LO_STUB = X_H + 580, X_LO + 150


def hbar(c, layer, x0, x1, y, w):
    box(c, layer, min(x0, x1), y - w // 2, max(x0, x1), y + w // 2)


def vbar(c, layer, x, y0, y1, w):
    box(c, layer, x - w // 2, min(y0, y1), x + w // 2, max(y0, y1))


def gate_at(c, x, ymid, at, side=None):
    """Contact the gate of the device at x on the middle line, with an li1 pad and an mcon
    on column side ("L" or "R") when given.
    at="L" or "R" moves the contact 125 nm toward that column, so that the li1 of the other
    column can run past the gate at 170 nm."""
    xc = {"c": x + 365, "L": x + 240, "R": x + 490}[at]
    polycon(c, xc, ymid)
    if side is None:
        return
    sx = x + 150 if side == "L" else x + 580
    box(c, "li", min(sx, xc) - 85, ymid - 85, max(sx, xc) + 85, ymid + 85)
    mcon(c, sx, ymid)


def through(c, n, p, col="d"):
    """Join one column of an NMOS to the same column of the PMOS above it in li1."""
    box(c, "li", n[col][0], n[col][1], n[col][2], p[col][3])


def to_vss(c, r, col):
    box(c, "li", col[0], r.y0, col[2], col[3])


def to_vdd(c, r, col):
    box(c, "li", col[0], col[1], col[2], r.yvdd)


def bridge(c, r):
    """Close the 70 nm li1 gap that Row leaves between the rail strips of abutting slices."""
    for y in (r.y0, r.yvdd):
        box(c, "li", PITCH - 35, y - 85, PITCH + 35, y + 85)


def stack(c, x, y):
    mcon(c, x, y)
    via(c, x, y)


# row A
def tap_cell(c, r):
    ta_n = r.n(X_TA, 1200, s_rail=True); ta_p = r.p(X_TA, 2400, s_rail=True)
    cm_n = r.n(X_CAP, 1800); cm_p = r.p(X_CAP, 1300)
    tb_n = r.n(X_TB, 1200, s_rail=True); tb_p = r.p(X_TB, 2400, s_rail=True)
    through(c, ta_n, ta_p)
    through(c, tb_n, tb_p)

    # tie the loads to the rails
    for col in (cm_n["s"], cm_n["d"]):
        to_vss(c, r, col)
    for col in (cm_p["s"], cm_p["d"]):
        to_vdd(c, r, col)

    # join mid to the loads and xtb in li1
    gate_at(c, X_TA, r.ymid, "L", "L")
    gate_at(c, X_CAP, r.ymid, "c")
    gate_at(c, X_TB, r.ymid, "L")
    hbar(c, "li", X_MID_UP - 85, X_TB + 325, r.ymid, 170)

    # take mid and tap up to the channel
    ytop = r.yp1 - 250
    stack(c, X_MID_UP, ytop)
    stack(c, X_TAP_UP, ytop)
    vbar(c, "m2", X_MID_UP, ytop, Y_MIDA + W2 // 2, W2)
    vbar(c, "m2", X_TAP_UP, ytop, Y_TAPA + W2 // 2, W2)


def nand(c, r):
    ns = r.n(X_NS, 1400); ps = r.p(X_NS, 1000)
    nt = r.n(X_NT, 1400); pt = r.p(X_NT, 1000)
    to_vdd(c, r, ps["d"])
    to_vdd(c, r, pt["d"])
    to_vss(c, r, nt["d"])

    # join the series node
    yn = r.yn0 + 700
    box(c, "li", ns["d"][0], yn - 85, nt["s"][2], yn + 85)

    # contact sel from above and tap from the chain
    gate_at(c, X_NS, r.ymid, "c", "R")
    via(c, X_SEL_NAND, r.ymid)
    vbar(c, "m2", X_SEL_NAND, r.ymid, Y_LOW, W2)
    gate_at(c, X_NT, r.ymid, "c", "L")

    # take the output straight down to its pin
    yp = r.yp1 - 500
    stack(c, X_MX1, yn)
    stack(c, X_MX1, yp)
    mcon(c, X_NT + 150, yp)
    hbar(c, "m1", X_MX1, X_NT + 150, yp, 170)
    vbar(c, "m2", X_MX1, 450, yp, W2)


def chain(c, r, x0, drop_nand):
    """Run tap k on met1 from x0 to NAND k and to xta of the next slice."""
    y = r.ymid + 400
    if x0 == X_TAP_UP:
        mcon(c, X_TAP_UP, y)
    hbar(c, "m1", x0, PITCH + X_TA + 150, y, 170)
    vbar(c, "m1", PITCH + X_TA + 150, r.ymid, y + 85, 170)
    if drop_nand:
        vbar(c, "m1", X_NT + 150, r.ymid, y + 85, 170)


# channel
def own(c):
    hbar(c, "m2", 0, X_MID_UP + W2 // 2, Y_MIDA, W2)
    hbar(c, "m2", 0, X_TAP_UP + W2 // 2, Y_TAPA, W2)


def passing(c):
    """Carry mid and tap of the slice to the right across this one, stepping from
    track A to track B so that the same drawing repeats in every slice."""
    hbar(c, "m2", X_MID_JOG - W2 // 2, PITCH, Y_MIDA, W2)
    vbar(c, "m2", X_MID_JOG, Y_MIDA - W2 // 2, Y_MIDB + W2 // 2, W2)
    hbar(c, "m2", 0, X_MID_JOG + W2 // 2, Y_MIDB, W2)
    hbar(c, "m2", X_TAP_JOG - W2 // 2, PITCH, Y_TAPA, W2)
    vbar(c, "m2", X_TAP_JOG, Y_TAPA - W2 // 2, Y_TAPB + W2 // 2, W2)
    hbar(c, "m2", 0, X_TAP_JOG + W2 // 2, Y_TAPB, W2)


def arriving(c, ymid_b):
    hbar(c, "m2", X_MID_PAD - W2 // 2, PITCH, Y_MIDB, W2)
    vbar(c, "m2", X_MID_PAD, Y_MIDB - W2 // 2, ymid_b, W2)
    hbar(c, "m2", X_TAP_PAD - W2 // 2, PITCH, Y_TAPB, W2)
    vbar(c, "m2", X_TAP_PAD, Y_TAPB - W2 // 2, ymid_b, W2)


# row B
def flop(c, r):
    i2n = r.n(X_I2, 840); i2p = r.p(X_I2, 1680)
    yn = r.n(X_Y, 420); yp = r.p(X_Y, 420)
    i1n = r.n(X_I1, 420, s_rail=True); i1p = r.p(X_I1, 840, s_rail=True)
    xn = r.n(X_X, 420); xp = r.p(X_X, 420)
    through(c, i2n, i2p, "s")
    to_vss(c, r, i2n["d"])
    to_vdd(c, r, i2p["d"])
    through(c, i1n, i1p)
    ym = r.ymid
    yb = r.yn0 + 720
    ybot = r.yn0 + 210
    ytop = r.yp1 - 210

    # contact the clocks (mid on Y, tap on X) and the inverters
    gate_at(c, X_Y, ym, "L", "L")
    via(c, X_MID_PAD, ym)
    gate_at(c, X_X, ym, "R", "R")
    via(c, X_TAP_PAD, ym)
    gate_at(c, X_I1, ym, "L", "L")
    gate_at(c, X_I2, ym, "R", "R")

    # r_m
    box(c, "li", yp["d"][0], ym - 85, yp["d"][2], yp["d"][3])
    box(c, "li", yp["d"][0], ym - 85, X_I1 + 235, ym + 85)
    box(c, "li", xn["s"][0], xn["s"][1], xn["s"][2], ym + 85)
    mcon(c, X_X + 150, ym)
    hbar(c, "m1", X_I1 + 150, X_X + 150, ym, 170)

    # r_mq
    box(c, "li", yn["d"][0], yn["d"][1], yn["d"][2], yb + 85)
    box(c, "li", yn["d"][0], yb - 85, i1n["d"][2], yb + 85)
    box(c, "li", i1p["d"][0], ytop - 85, xp["s"][2], ytop + 85)

    # seld
    stack(c, X_Y + 150, ytop)
    hbar(c, "m2", X_Y + 150, X_SELD + W2 // 2, ytop, W2)
    vbar(c, "m2", X_SELD, ybot, ytop + W2 // 2, W2)
    via(c, X_SELD, ybot)
    mcon(c, X_X + 580, ybot)
    hbar(c, "m1", X_SELD, X_X + 580, ybot, 170)

    # selb
    box(c, "li", yn["s"][0], yn["s"][1], yn["s"][2], yb + 85)
    mcon(c, X_Y + 150, yb)
    hbar(c, "m1", X_I2 + 580, X_Y + 150, yb, 170)
    ylane = r.yp0 + 300
    box(c, "li", xp["d"][0], ylane - 85, xp["d"][2], xp["d"][3])
    mcon(c, X_X + 580, ylane)
    hbar(c, "m1", X_I2 + 580, X_X + 580, ylane, 170)
    vbar(c, "m1", X_I2 + 580, yb - 85, ylane + 85, 170)

    # take sel under the clock tracks to the NAND
    xs = X_I2 + 150
    stack(c, xs, ybot)
    vbar(c, "m2", xs, Y_UP, ybot, W2)
    via(c, xs, Y_UP)
    vbar(c, "m1", xs, Y_LOW - 85, Y_UP, 170)
    hbar(c, "m1", xs - 85, X_SEL_NAND, Y_LOW, 170)
    via(c, X_SEL_NAND, Y_LOW)


# row C
def nor_cell():
    """The NOR in its own cell, drawn VSS down and placed mirrored onto the row B VDD rail.
    Returns the cell and the height, in slice coordinates, of its seld via."""
    c = layout.create_cell("dl_slices_nor")
    r = Row(c, 0, 0, PITCH, *ROW_C)
    bridge(c, r)
    hn = r.n(X_H, 420); hp = r.p(X_H, 1260, s_rail=True)
    ln = r.n(X_LO, 420, s_rail=True); lp = r.p(X_LO, 1260)
    to_vss(c, r, hn["d"])
    through(c, ln, lp)
    ym = r.ymid
    gate_at(c, X_H, ym, "c", "R")
    gate_at(c, X_LO, ym, "L", "L")

    # join seld under both gates and dec between the PMOS
    yb = r.yn0 + 720
    box(c, "li", hn["s"][0], hn["s"][1], hn["s"][2], yb + 85)
    box(c, "li", hn["s"][0], yb - 85, ln["d"][2], yb + 85)
    yd = (hp["d"][1] + hp["d"][3]) // 2
    box(c, "li", hp["d"][0], yd - 85, lp["s"][2], yd + 85)

    # drop seld toward the flop
    y_seld = r.yp1 - 250
    stack(c, X_LO + 580, y_seld)

    # hop the inputs over the VSS rail
    for x in (X_HI_STUB, X_LO_STUB):
        vbar(c, "m1", x, 550, ym, 170)
        via(c, x, 550)
        vbar(c, "m2", x, -550, 550, W2)
        via(c, x, -550)
    return c, YC_VSS - y_seld


# slices
def slice_cell(name, nor, tap=True, logic=True, chain_from=None, drop_nand=True,
               pass_seg=True, arrive_seg=True):
    c = layout.create_cell(name)
    ra = Row(c, 0, YA, PITCH, *ROW_A)
    bridge(c, ra)
    if tap:
        tap_cell(c, ra)
        own(c)
    if logic:
        nand(c, ra)
    if chain_from is not None:
        chain(c, ra, chain_from, drop_nand)
    if pass_seg:
        passing(c)
    if not logic:
        return c, ra

    rb = Row(c, 0, YB, PITCH, *ROW_B)
    bridge(c, rb)
    flop(c, rb)
    if arrive_seg:
        arriving(c, rb.ymid)
    nor_inst, y_seld = nor
    c.insert(db.CellInstArray(nor_inst.cell_index(), db.Trans(db.Trans.M0, 0, YC_VSS)))

    # join seld of the NOR and the flop
    vbar(c, "m2", X_LO + 580, rb.yp1 - 210 - W2 // 2, y_seld, W2)

    # run the input stubs across the lines
    vbar(c, "m1", X_LO_STUB, YC_VSS + 550, Y_LINE[3] + 160, 170)
    vbar(c, "m1", X_HI_STUB, YC_VSS + 550, Y_LINE[7] + 160, 170)
    return c, ra


def build():
    top = layout.create_cell("dl_slices")
    nor = nor_cell()
    pins = {}

    # place the slices
    # Slice 0 keeps the passing tracks of tap 1 so that tap 1 and mid 1 carry the same
    # track load as the others, ending in a stub instead of a flop.
    s0, ra = slice_cell("dl_slices_slice0", nor, tap=False, chain_from=0)
    sk, _ = slice_cell("dl_slices_slice", nor, chain_from=X_TAP_UP)
    s16, _ = slice_cell("dl_slices_slice16", nor, logic=False, chain_from=X_TAP_UP,
                        drop_nand=False, arrive_seg=False)
    s17, _ = slice_cell("dl_slices_slice17", nor, logic=False, pass_seg=False, arrive_seg=False)
    top.insert(db.CellInstArray(s0.cell_index(), db.Trans(OFFSET, 0)))
    top.insert(db.CellInstArray(sk.cell_index(), db.Trans(OFFSET + PITCH, 0),
                                db.Vector(PITCH, 0), db.Vector(0, 0), 15, 1))
    top.insert(db.CellInstArray(s16.cell_index(), db.Trans(OFFSET + 16 * PITCH, 0)))
    top.insert(db.CellInstArray(s17.cell_index(), db.Trans(OFFSET + 17 * PITCH, 0)))

    # extend the rails to the straps
    rails = {"vss": [YA, YB, YC_VSS], "vdd": [YA_VDD, YC_VDD]}
    straps = {"vss": (200, 1100), "vdd": (1700, 2600)}
    for net, ys in rails.items():
        x0, x1 = straps[net]
        for y in ys:
            box(top, "m1", 0, y - 240, OFFSET, y + 240)
            for x in range(x0 + 200, x1 - 100, 350):
                via(top, x, y)
        pin(top, "m2", net, x0, YA - 240, x1, YC_VSS + 240)

    # bring the input down left of slice 0 onto the tap 0 chain
    xin = OFFSET - 500
    yc = ra.ymid + 400
    via(top, xin, yc)
    hbar(top, "m1", xin, OFFSET, yc, 170)
    vbar(top, "m2", xin, yc, Y_IN + W2 // 2, W2)
    hbar(top, "m2", xin - W2 // 2, OFFSET + 700, Y_IN, W2)
    via2(top, OFFSET + 700, Y_IN)
    pin(top, "m3", "in", OFFSET + 450, Y_IN - 250, OFFSET + 950, Y_IN + 250)
    pins["in"] = (OFFSET + 700, Y_IN)

    # add the NAND output pins
    for k in range(16):
        x = OFFSET + PITCH * k + X_MX1
        via2(top, x, 450)
        pin(top, "m3", f"mx1_{k}", x - 250, 200, x + 250, 700)
        pins[f"mx1_{k}"] = (x, 450)

    # fan the hi/lo lines out to the right edge
    names = [f"lo{i}" for i in range(4)] + [f"hi{i}" for i in range(4)]
    xend = OFFSET + SLICES * PITCH
    for i, net in enumerate(names):
        xturn = OFFSET + 16 * PITCH + 1000 + 500 * i
        ypin = Y_LINE[7] - 1550 * (7 - i)
        hbar(top, "m2", OFFSET + 3000, xturn + W2 // 2, Y_LINE[i], W2)
        vbar(top, "m2", xturn, ypin - W2 // 2, Y_LINE[i] + W2 // 2, W2)
        hbar(top, "m2", xturn - W2 // 2, xend - 300, ypin, W2)
        via2(top, xend - 300, ypin)
        pin(top, "m3", net, xend - 550, ypin - 250, xend - 50, ypin + 250)
        pins[net] = (xend - 300, ypin)

    # tap each NOR onto its two lines
    for k in range(16):
        x = OFFSET + PITCH * k
        via(top, x + X_HI_STUB, Y_LINE[4 + HI[k]])
        via(top, x + X_LO_STUB, Y_LINE[LO[k]])
    return top, pins
