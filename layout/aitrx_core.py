# aitrx core layout: PA1, PA2 and the comparator, each to build/gds/{cell}.gds.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/aitrx_core.py
# Devices are the kit's PCells (SG13_dev). Each block is rows of devices; every
# terminal drops a Metal1 stub onto a Metal2 track of its net beside the row, and
# Metal3 spines in side channels join a net's tracks across rows. Ports are
# labelled on the spines. A ptap ring (vss) closes each block.
import os
import klayout.db as db

LIB = "SG13_dev"
OUT = os.environ.get("AITRX_GDS", "build/gds")

# layer: (number, datatype)
L = {"poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0),
     "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "m3pin": (30, 2), "m3lbl": (30, 25),
     "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
     "tm1": (126, 0), "nwell": (31, 0), "psd": (14, 0)}

TW = 0.38       # Metal2 track and Metal3 spine width (under the 0.39 um wide-metal rule)
TP = 0.80       # track and spine pitch
STUB = 0.16     # Metal1 stub width
PAD = (0.26, 0.34)  # Metal1 landing under a Via1
GAP_MOS = 0.50  # between neighbouring MOS instances
GAP_RES = 1.00  # between neighbouring resistors
ROWSEP = 1.20   # between one row's last track and the next row's first


def snap(v):
    return round(v / 0.005) * 0.005


class Block:
    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.name = name
        self.cell = self.top
        self.rows = 0
        self.tracks = {}    # net -> list of (y, x0, x1)
        self.y = 0.0        # next row's base
        self.xmax = 0.0

    def layer(self, key):
        return self.ly.layer(*L[key])

    def box(self, key, x0, y0, x1, y1):
        self.cell.shapes(self.layer(key)).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def via(self, key, x, y, size):
        h = size / 2
        self.box(key, x - h, y - h, x + h, y + h)

    def pcell(self, kind, params, x, y):
        cell = self.ly.create_cell(kind, LIB, params)
        if cell is None:
            raise RuntimeError(f"{kind}: no PCell in {LIB} (KLAYOUT_PATH unset?)")
        trans = db.DTrans(db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes_of(self, cell, key, trans):
        out = []
        it = cell.begin_shapes_rec(self.layer(key))
        while not it.at_end():
            out.append(it.shape().dbbox().transformed(it.dtrans()).transformed(trans))
            it.next()
        return sorted(set((b.left, b.bottom, b.right, b.top) for b in out))

    # ---- devices: each returns its stubs (x, y, 'up'|'dn', net) and its box ----

    def mos(self, x, y, kind, w, l, ng, g, d, s, flip=False):
        """One MOS instance; strips alternate s, d, s, ... from the left (from the right if
        flip, which mirrors the device); gates joined below."""
        cell, tr = self.pcell(kind, {"w": w, "l": l, "ng": ng}, x, y)
        strips = [b for b in self.shapes_of(cell, "m1", tr)]
        gates = [b for b in self.shapes_of(cell, "poly", tr)]
        top = max(b[3] for b in strips)
        n = len(strips) - 1
        stubs = [((b[0] + b[2]) / 2, top, "up", s if (n - i if flip else i) % 2 == 0 else d)
                 for i, b in enumerate(strips)]
        # gate bar: poly below the fingers, a contact on each, Metal1 over
        gx0, gx1 = gates[0][0] - 0.15, gates[-1][2] + 0.15
        gy = gates[0][1]                       # finger ends, 0.18 below the active
        self.box("poly", gx0, gy - 0.40, gx1, gy)
        for b in gates:
            self.via("cont", (b[0] + b[2]) / 2, gy - 0.20, 0.16)
        cx = [(b[0] + b[2]) / 2 for b in gates]
        self.box("m1", cx[0] - 0.13, gy - 0.33, cx[-1] + 0.13, gy - 0.07)
        stubs.append(((cx[0] + cx[-1]) / 2, gy - 0.33, "dn", g))
        bb = cell.dbbox().transformed(tr)
        return stubs, db.DBox(bb.left, gy - 0.40, bb.right, bb.top)

    def rppd(self, x, y, w, l, top, bot):
        """An rppd standing upright: its upper contact bar to top, its lower one to bot."""
        cell, tr = self.pcell("rppd", {"w": w, "l": l, "b": 0}, x, y)
        bars = self.shapes_of(cell, "m1", tr)
        lo, hi = bars[0], bars[-1]
        xc = (lo[0] + lo[2]) / 2
        return [(xc, hi[3], "up", top), (xc, lo[1], "dn", bot)], cell.dbbox().transformed(tr)

    # ---- rows ----

    def row(self, devices, x0=0.0, dn=None, up=None):
        """devices: list of (function, kwargs, gap after). The row is its own cell; a net's
        stubs end on its track, below the row for 'dn' stubs and above it for 'up' ones.
        dn and up, if given, order the tracks from the devices outwards; None leaves a slot."""
        self.rows += 1
        self.cell = self.ly.create_cell(f"{self.name}_row{self.rows}")
        placed, x = [], x0
        for fn, kw, gap in devices:
            stubs, bb = fn(x=x, y=0.0, **kw)
            placed.append((stubs, bb))
            x = bb.right + gap
        stubs = [s for st, _ in placed for s in st]
        boxes = [bb for _, bb in placed]
        dn = dn or list(dict.fromkeys(s[3] for s in stubs if s[2] == "dn"))
        up = up or list(dict.fromkeys(s[3] for s in stubs if s[2] == "up"))
        bottom = min(b.bottom for b in boxes)
        top = max(b.top for b in boxes)
        ydn = {n: bottom - 0.70 - i * TP for i, n in enumerate(dn) if n}
        yup = {n: top + 0.70 + i * TP for i, n in enumerate(up) if n}
        low = min(ydn.values()) if ydn else bottom
        shift = snap(self.y - low)
        for sx, sy, side, net in stubs:
            ty = (yup if side == "up" else ydn)[net]
            self.box("m1", sx - STUB / 2, sy, sx + STUB / 2, ty)
            self.box("m1", sx - PAD[0] / 2, ty - PAD[1] / 2, sx + PAD[0] / 2, ty + PAD[1] / 2)
            self.via("v1", sx, ty, 0.19)
            self.tracks.setdefault(net, []).append([snap(ty + shift), sx, sx])
        self.top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(db.DVector(0, shift))))
        self.cell = self.top
        high = max(yup.values()) if yup else top
        self.y = snap(high + shift + ROWSEP)
        self.xmax = max(self.xmax, max(b.right for b in boxes))
        return {"left": min(b.left for b in boxes), "right": max(b.right for b in boxes),
                "bottom": bottom + shift, "top": top + shift, "shift": shift}

    # ---- tracks and spines ----

    def spine(self, net, x, label=None, extra=()):
        """A Metal3 spine at x over every track of net (and the heights in extra); tracks reach it."""
        ys = sorted(set(t[0] for t in self.tracks.get(net, [])) | set(extra))
        for t in self.tracks.get(net, []):
            t[1], t[2] = min(t[1], x), max(t[2], x)
        for t in self.tracks.get(net, []):
            if abs(t[1] - x) < 1e-6 or abs(t[2] - x) < 1e-6 or t[1] <= x <= t[2]:
                self.via("v2", x, t[0], 0.19)
        self.box("m3", x - TW / 2, ys[0] - 0.30, x + TW / 2, ys[-1] + 0.30)
        if label:
            ym = (ys[0] + ys[-1]) / 2
            self.box("m3pin", x - TW / 2, ym - 0.3, x + TW / 2, ym + 0.3)
            self.top.shapes(self.layer("m3lbl")).insert(db.DText(label, db.DTrans(db.DVector(x, ym))))
        return ys

    def draw_tracks(self):
        """Metal2 tracks, each from its leftmost to its rightmost stub or spine."""
        merged = {}
        for net, ts in self.tracks.items():
            for y, x0, x1 in ts:
                a, b = merged.get((net, y), (x0, x1))
                merged[(net, y)] = (min(a, x0), max(b, x1))
        for (net, y), (x0, x1) in merged.items():
            self.box("m2", x0 - 0.25, y - TW / 2, x1 + 0.25, y + TW / 2)

    def ring(self, margin=1.5, width=1.0):
        """ptap1 bars round the block, Metal1 joined at the corners; vss tracks reach it."""
        bb = self.top.dbbox()
        x0, y0 = snap(bb.left - margin - width), snap(bb.bottom - margin - width)
        x1, y1 = snap(bb.right + margin), snap(bb.top + margin)
        wl = f"{width}u"
        self.cell = self.top
        h = snap(x1 + width - x0)
        v = snap(y1 - y0 - 2 * width - 0.6)
        self.pcell("ptap1", {"w": f"{h}u", "l": wl}, x0, y0)
        self.pcell("ptap1", {"w": f"{h}u", "l": wl}, x0, y1)
        self.pcell("ptap1", {"w": wl, "l": f"{v}u"}, x0, y0 + width + 0.3)
        self.pcell("ptap1", {"w": wl, "l": f"{v}u"}, x1, y0 + width + 0.3)
        for xx in (x0, x1):
            self.box("m1", xx + 0.1, y0 + 0.1, xx + width - 0.1, y1 + width - 0.1)
            for yy in (y0 + width, y1 - 0.3):       # pSD across the corner gaps
                self.box("psd", xx - 0.03, yy - 0.03, xx + width + 0.03, yy + 0.33)
        return x0, y0, x1 + width, y1 + width

    def write(self):
        os.makedirs(OUT, exist_ok=True)
        self.ly.write(os.path.join(OUT, f"{self.name}.gds"))

    def ntap(self, x, y, l):
        """An ntap1 bar (1 um wide, NBL.a) standing beside a PMOS row; its stub goes up to vdd."""
        cell, tr = self.pcell("ntap1", {"w": "1u", "l": l}, x, y)
        m = self.shapes_of(cell, "m1", tr)[0]
        return [((m[0] + m[2]) / 2, m[3], "up", "vdd")], cell.dbbox().transformed(tr)

    def cmim(self, x, y, w, top, bot, xs_top, xs_bot, y_top, y_bot):
        """cap_cmim at (x, y): the bottom plate (Metal5) by a tab to the spine at xs_bot,
        the top plate (TopMetal1) by a tab and TopVia1 to the spine at xs_top."""
        self.pcell("cmim", {"w": f"{w}u", "l": f"{w}u"}, x, y)
        # bottom plate: Metal5 tab, Via4, Metal4, Via3 onto the spine
        self.box("m5", xs_bot - 0.6, y_bot - 0.6, x - 0.6, y_bot + 0.6)
        for k in ("v4", "v3"):
            self.via(k, xs_bot, y_bot, 0.19)
        self.via("m4", xs_bot, y_bot, 0.50)
        # top plate: TopMetal1 tab, TopVia1, Metal5 island, Via4, Metal4, Via3
        self.box("tm1", xs_top - 0.9, y_top - 0.82, x + 1.0, y_top + 0.82)
        self.via("tv1", xs_top, y_top, 0.42)
        self.via("m5", xs_top, y_top, 0.80)
        for k in ("v4", "v3"):
            self.via(k, xs_top, y_top, 0.19)
        self.via("m4", xs_top, y_top, 0.50)


def nmos(w, l, ng, g, d, s, flip=False):
    return lambda b, x, y: b.mos(x, y, "nmos", w, l, ng, g, d, s, flip)


def pmos(w, l, ng, g, d, s):
    return lambda b, x, y: b.mos(x, y, "pmos", w, l, ng, g, d, s)


def res(w, l, top, bot):
    return lambda b, x, y: b.rppd(x, y, w, l, top, bot)


def ntap(l):
    return lambda b, x, y: b.ntap(x, y, l)


def place(b, devs, gap, dn=None, up=None, x0=0.0):
    return b.row([(lambda x, y, f=f: f(b, x, y), {}, gap) for f in devs], x0=x0, dn=dn, up=up)


def pa1():
    b = Block("aitrx_pa1")
    # sizes as cells/aitrx_pa1.spice
    pair = ("60u", "0.3u", 6)         # one half of xm1 or xm2 (120u, ng 12)
    dum_pair = ("10u", "0.3u", 1)
    tail = ("48u", "0.5u", 12)
    dum_tail = ("4u", "0.5u", 1)
    casc = ("12u", "0.13u", 4)
    rl, rs = ("2u", "6.66u"), ("4u", "2.25u")
    cap = 51.6
    x0 = 10 * TP                       # left channel: nine spines
    place(b, [nmos(*dum_tail, "vss", "vss", "vss"), nmos(*tail, "vbn", "tl", "vss"),
              nmos(*dum_tail, "vss", "vss", "vss")], GAP_MOS, x0=x0)
    # input pair, common centroid A B B A (the right B A mirrored), dummies at the ends
    place(b, [nmos(*dum_pair, "vss", "vss", "vss"),
              nmos(*pair, "inp", "d1", "s1"), nmos(*pair, "inn", "d2", "s2"),
              nmos(*pair, "inn", "d2", "s2", True), nmos(*pair, "inp", "d1", "s1", True),
              nmos(*dum_pair, "vss", "vss", "vss")], GAP_MOS, x0=x0)
    place(b, [nmos(*casc, "vdd", "outn", "d1"), nmos(*casc, "vdd", "outp", "d2")], GAP_MOS, x0=x0)
    place(b, [res(*rl, "vdd", "outn"), res(*rl, "vdd", "outp"),
              res(*rs, "s1", "tl"), res(*rs, "s2", "tl")], GAP_RES, x0=x0)
    finish(b, ["vbn", "inp", "inn", "tl", "d1", "d2", "outn", "outp", "vdd"],
           cap=(cap, "s1", "s2"))
    return b


def pa2():
    b = Block("aitrx_pa2")
    # sizes as cells/aitrx_pa2.spice
    pair = ("12u", "0.22u", 2)        # one half of xm1 or xm2 (24u, ng 4)
    dum_pair = ("6u", "0.22u", 1)
    tail = ("40u", "0.5u", 10)
    dum_tail = ("4u", "0.5u", 1)
    rl, rs = ("2u", "9.28u"), ("2u", "1.69u")
    rcm = ("4u", "1.3u")               # common-mode rppd from vdd to the loads' top
    cap = 21.6
    x0 = 9 * TP                        # left channel: eight slots
    place(b, [nmos(*dum_tail, "vss", "vss", "vss"), nmos(*tail, "vbn", "tl", "vss"),
              nmos(*dum_tail, "vss", "vss", "vss")], GAP_MOS, x0=x0)
    # input pair interdigitated A B A B, dummies at the ends
    place(b, [nmos(*dum_pair, "vss", "vss", "vss"),
              nmos(*pair, "inp", "outn", "s1"), nmos(*pair, "inn", "outp", "s2"),
              nmos(*pair, "inp", "outn", "s1"), nmos(*pair, "inn", "outp", "s2"),
              nmos(*dum_pair, "vss", "vss", "vss")], GAP_MOS, x0=x0)
    place(b, [res(*rl, "ptop", "outn"), res(*rl, "ptop", "outp"), res(*rs, "s1", "tl"),
              res(*rs, "s2", "tl"), res(*rcm, "vdd", "ptop")], GAP_RES, x0=x0)
    finish(b, ["vbn", "inp", "inn", "tl", "outn", "outp", "ptop", "vdd"],
           cap=(cap, "s1", "s2"))
    return b


def comp():
    b = Block("aitrx_comp")
    # sizes as cells/aitrx_comp.spice
    pair = ("8u", "0.18u", 2)         # one half of xm1 or xm2 (16u, ng 4)
    dum_pair = ("4u", "0.18u", 1)
    tail = ("16u", "0.5u", 4)         # one half of xt1 or xt2 (32u, ng 8)
    dum_tail = ("4u", "0.5u", 1)
    rd = ("1.07u", "0.5u")
    diode = ("4u", "0.13u", 1)
    cross = ("10u", "0.13u", 2)
    dum_p = ("4u", "0.13u", 1)
    cap = 11.55                        # cap_cmim across the degeneration (um square)
    x0 = 11 * TP                       # left channel: ten slots
    # tails interdigitated, dummies at the ends
    place(b, [nmos(*dum_tail, "vss", "vss", "vss"),
              nmos(*tail, "vbn", "s1", "vss"), nmos(*tail, "vbn", "s2", "vss"),
              nmos(*tail, "vbn", "s1", "vss"), nmos(*tail, "vbn", "s2", "vss"),
              nmos(*dum_tail, "vss", "vss", "vss")], GAP_MOS, x0=x0)
    place(b, [res(*rd, "s1", "s2")], GAP_RES, x0=x0 + 4.0)
    # pair interdigitated, dummies at the ends
    place(b, [nmos(*dum_pair, "vss", "vss", "vss"),
              nmos(*pair, "inp", "outn", "s1"), nmos(*pair, "inn", "outp", "s2"),
              nmos(*pair, "inp", "outn", "s1"), nmos(*pair, "inn", "outp", "s2"),
              nmos(*dum_pair, "vss", "vss", "vss")], GAP_MOS, x0=x0, up=APART_UP)
    # PMOS loads in one well, ntap bars at its ends
    r = place(b, [ntap("4u"), pmos(*dum_p, "vdd", "vdd", "vdd"),
                  pmos(*diode, "outn", "outn", "vdd"), pmos(*cross, "outp", "outn", "vdd"),
                  pmos(*cross, "outn", "outp", "vdd"), pmos(*diode, "outp", "outp", "vdd"),
                  pmos(*dum_p, "vdd", "vdd", "vdd"), ntap("4u")], 0.8, x0=x0,
              dn=["outn", None, "vdd", None, "outp"], up=["outn", None, "vdd", None, "outp"])
    b.box("nwell", r["left"] - 0.4, r["bottom"] + 0.1, r["right"] + 0.4, r["top"] + 0.4)
    finish(b, ["vbn", "inp", "inn", "s1", "s2", "vdd", None, "outn", None, "outp"],
           cap=(cap, "s1", "s2"))
    return b


def finish(b, left, cap=None):
    """Spines in the left channel (None leaves a slot), the cap and its two spines to the
    right, the ring."""
    for i, net in enumerate(left):
        if net:
            b.spine(net, snap((i + 1) * TP), label=net if net in PORTS else None)
    if cap:
        w, top, bot = cap
        cx = snap(b.xmax + 6.0)
        ys = [t[0] for t in b.tracks[top] + b.tracks[bot]]
        cy = snap(min(ys))
        xs_top, xs_bot = snap(cx - 3.6), snap(cx - 1.6)
        y_bot, y_top = snap(cy + 1.5), snap(cy + w - 1.5)
        b.spine(top, xs_top, extra=[y_top])
        b.spine(bot, xs_bot, extra=[y_bot])
        b.cmim(cx, cy, w, top, bot, xs_top, xs_bot, y_top, y_bot)
    x0, y0, x1, y1 = b.ring()
    xv = snap(x0 + 0.5)
    b.spine("vss", xv, label="vss")
    for t in b.tracks["vss"]:
        b.via("v1", xv, t[0], 0.19)
    b.draw_tracks()


# comparator's pair row: an empty slot either side of each output track (outn to outp
# coupling counts twice in the differential mode; it slowed the latch most)
APART_UP = ["vss", "s1", "s2", None, "outn", None, "outp"]

PORTS = ["inp", "inn", "outp", "outn", "vbn", "vdd", "vss"]

if __name__ == "__main__":
    for make in (pa1, pa2, comp):
        make().write()
