# Delay line layout kit, SKY130 layers and shapes in nm
import klayout.db as db

LY = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "li_lbl": (67, 5), "m1_lbl": (68, 5), "m2_lbl": (69, 5), "m3_lbl": (70, 5), "m4_lbl": (71, 5),
    "m1_pin": (68, 16), "m2_pin": (69, 16), "m3_pin": (70, 16), "m4_pin": (71, 16),
}

layout = db.Layout()
layout.dbu = 0.001
LI = {k: layout.layer(*v) for k, v in LY.items()}


def g5(v):
    """Snap to the 5 nm grid."""
    return int(round(v / 5.0)) * 5


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(LI[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


# sizes in nm
CT = 170          # licon and mcon
SD = 290          # source or drain length beside a gate: 55 to the gate, 170 contact, 65 enclosure
ENDCAP = 130      # poly past diff


def contacts_along(y0, y1, pitch=340, enc=60):
    """Bottoms of contacts centred in [y0, y1]."""
    h = y1 - y0
    n = max(1, (h - 2 * enc - CT) // pitch + 1)
    span = (n - 1) * pitch + CT
    start = g5(y0 + (h - span) / 2)
    return [start + i * pitch for i in range(n)]


def mos(cell, x, y, w, l=150, gate="up", gext=0):
    """One transistor: diff from (x, y), gate vertical, source left, drain right.
    Returns the li1 boxes of source and drain and the poly box of the gate.
    gate='up' or 'down' runs the poly gext past the endcap for a contact or a strap."""
    wd = SD + l + SD
    box(cell, "diff", x, y, x + wd, y + w)
    gx0 = x + SD
    py0, py1 = y - ENDCAP, y + w + ENDCAP
    if gate == "up":
        py1 += gext
    else:
        py0 -= gext
    box(cell, "poly", gx0, py0, gx0 + l, py1)
    sd = []
    for cx in (x + 65, gx0 + l + 55):
        cys = contacts_along(y, y + w, enc=40)
        for cy in cys:
            box(cell, "licon", cx, cy, cx + CT, cy + CT)
        ly0, ly1 = cys[0] - 85, cys[-1] + CT + 85
        box(cell, "li", cx, ly0, cx + CT, ly1)
        sd.append((cx, ly0, cx + CT, ly1))
    return {"s": sd[0], "d": sd[1], "g": (gx0, py0, gx0 + l, py1), "w": wd}


def polycon(cell, xc, yc):
    """Poly contact centred at (xc, yc): poly pad, licon, npc and li1 pad 170 x 340."""
    box(cell, "poly", xc - 135, yc - 165, xc + 135, yc + 165)
    box(cell, "licon", xc - 85, yc - 85, xc + 85, yc + 85)
    box(cell, "npc", xc - 185, yc - 185, xc + 185, yc + 185)
    box(cell, "li", xc - 85, yc - 170, xc + 85, yc + 170)


def mcon(cell, xc, yc):
    """li1 to met1 at (xc, yc), with a met1 pad of 290 x 290."""
    box(cell, "mcon", xc - 85, yc - 85, xc + 85, yc + 85)
    box(cell, "li", xc - 85, yc - 85, xc + 85, yc + 85)
    box(cell, "m1", xc - 145, yc - 145, xc + 145, yc + 145)


def via(cell, xc, yc):
    """met1 to met2 at (xc, yc), pads 260 x 320 on both metals."""
    box(cell, "via", xc - 75, yc - 75, xc + 75, yc + 75)
    box(cell, "m1", xc - 130, yc - 160, xc + 130, yc + 160)
    box(cell, "m2", xc - 130, yc - 160, xc + 130, yc + 160)


def via2(cell, xc, yc):
    """met2 to met3 at (xc, yc)."""
    box(cell, "via2", xc - 100, yc - 100, xc + 100, yc + 100)
    box(cell, "m2", xc - 140, yc - 185, xc + 140, yc + 185)
    box(cell, "m3", xc - 165, yc - 165, xc + 165, yc + 165)


def label(cell, layer, text, xc, yc):
    cell.shapes(LI[layer + "_lbl"]).insert(db.Text(text, db.Trans(db.Point(xc, yc))))


def pin(cell, layer, text, x0, y0, x1, y1):
    box(cell, layer, x0, y0, x1, y1)
    box(cell, layer + "_pin", x0, y0, x1, y1)
    label(cell, layer, text, (x0 + x1) // 2, (y0 + y1) // 2)


# ---- a row of columns --------------------------------------------------------
class Row:
    """A row between a VSS rail at y0 and a VDD rail at y0 + h, NMOS below, PMOS above.
    wn and wp are the tallest NMOS and PMOS; every NMOS sits on the row's NMOS line and every PMOS
    hangs from its PMOS line, and gates are contacted on the middle line."""

    def __init__(self, cell, x0, y0, x1, wn, wp, flip=False):
        self.cell, self.x0, self.x1, self.y0 = cell, x0, x1, y0
        self.wn, self.wp = wn, wp
        self.yn0 = y0 + 510
        self.yn1 = self.yn0 + wn
        self.ymid = self.yn1 + 400
        self.yp0 = self.yn1 + 800
        self.yp1 = self.yp0 + wp
        self.h = self.yp1 + 510 - y0
        self.yvdd = y0 + self.h
        c = cell
        # substrate tap under the VSS rail, well tap under the VDD rail
        for yc, kind in ((y0, "p"), (self.yvdd, "n")):
            box(c, "tap", x0, yc - 205, x1, yc + 205)
            box(c, "psdm" if kind == "p" else "nsdm", x0 - 125, yc - 330, x1 + 125, yc + 330)
            box(c, "li", x0 + 35, yc - 85, x1 - 35, yc + 85)
            box(c, "m1", x0 - 125, yc - 240, x1 + 125, yc + 240)
            x = x0 + 120
            while x + CT <= x1 - 120:
                box(c, "licon", x, yc - 85, x + CT, yc + 85)
                if (x - x0 - 120) % 680 == 0:
                    box(c, "mcon", x, yc - 85, x + CT, yc + 85)
                x += 340
        box(c, "nsdm", x0 - 125, y0 + 330, x1 + 125, self.ymid)
        box(c, "psdm", x0 - 125, self.ymid, x1 + 125, self.yvdd - 330)
        box(c, "nwell", x0 - 385, self.ymid, x1 + 385, self.yvdd + 385)

    def n(self, x, w, l=150, s_rail=False):
        """NMOS at x on the NMOS line; s_rail ties its source to VSS in li1."""
        d = mos(self.cell, x, self.yn0, w, l, gate="up", gext=self.ymid + 165 - (self.yn0 + w + ENDCAP))
        if s_rail:
            sx0, _, sx1, sy1 = d["s"]
            box(self.cell, "li", sx0, self.y0, sx1, sy1)
        return d

    def p(self, x, w, l=150, s_rail=False):
        """PMOS at x hanging from the PMOS line; s_rail ties its source to VDD in li1."""
        d = mos(self.cell, x, self.yp1 - w, w, l, gate="down", gext=(self.yp1 - w - ENDCAP) - (self.ymid - 165))
        if s_rail:
            sx0, sy0, sx1, _ = d["s"]
            box(self.cell, "li", sx0, sy0, sx1, self.yvdd)
        return d

    def gate(self, gx0, l=150, to="left"):
        """Contact on the middle line for the gate starting at gx0; li1 runs to the source column,
        where a met1 pad takes the signal. Returns the pad's centre."""
        xc = gx0 + l // 2
        polycon(self.cell, xc, self.ymid)
        sx = gx0 - 140 if to == "left" else gx0 + l + 140
        box(self.cell, "li", min(sx, xc) - 85, self.ymid - 85, max(sx, xc) + 85, self.ymid + 85)
        mcon(self.cell, sx, self.ymid)
        return sx, self.ymid
