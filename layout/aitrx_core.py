# aitrx layout: every drawn block to build/gds/{cell}.gds, and its wires with the devices
# whose current each carries to build/gds/{cell}.wires.json (aitrx.density reads them).
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/aitrx_core.py
# Devices are the kit's PCells (SG13_dev). A block is rows of devices centred on one
# axis; every terminal drops a Metal1 stub onto a Metal2 track of its net beside the
# row, and Metal3 spines in two side channels join a net's tracks across rows. The p
# and n nets of a pair take mirrored slots (p left, n right), their tracks span the
# same length, and shared nets have a spine on either side. A ptap bar runs under each
# row that needs one and a ptap ring closes the block.
import json
import os

import klayout.db as db

LIB = "SG13_dev"
OUT = os.environ.get("AITRX_GDS", "build/gds")

# layer: (number, datatype)
L = {"poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0),
     "m2": (10, 0), "m2pin": (10, 2), "m2lbl": (10, 25), "v2": (29, 0), "m3": (30, 0), "m3pin": (30, 2), "m3lbl": (30, 25),
     "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
     "tm1": (126, 0), "nwell": (31, 0), "psd": (14, 0)}

TW = 0.38       # Metal2 track and Metal3 spine width of a signal net
SPACE = 0.42    # between tracks, and between spines
WIDE = 0.80     # supplies and tails: Metal2/Metal3 at 2 mA/um, 2 x 2 vias (0.4 mA each)
STUB = 0.16     # Metal1 stub on a MOS strip (the strip's own width)
VIA, VIA_PITCH, VIA_END = 0.19, 0.41, 0.05
GAP_MOS = 0.50  # between neighbouring MOS instances
GAP_RES = 1.00  # between neighbouring resistors
TAP = 1.00      # ptap bar height
TAPSEP = 0.60   # ptap bar to the nearest track edge
TRACK0 = 0.51   # device edge to its first track's edge


def snap(v):
    return round(v / 0.005) * 0.005


def vias_across(length):
    """Vias of one row that fit across a wire (end enclosure on both sides)."""
    return max(1, int((length - 2 * VIA_END - VIA) / VIA_PITCH + 1e-6) + 1)


class Block:
    def __init__(self, name, pairs=(), ports=("inp", "inn", "outp", "outn", "vbn", "vdd", "vss"),
                 balanced=None):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.name = name
        self.cell = self.top
        self.rows = 0
        self.mirror = {}
        for p, n in pairs:
            self.mirror[p], self.mirror[n] = n, p
        self.right = {n for _, n in pairs}       # nets drawn on the right of the axis
        self.balanced = list(pairs if balanced is None else balanced)   # differential nodes
        self.single = {}        # net -> side (-1 left, 1 right) of its one spine; no mirrored span
        self.ports = list(ports)
        self.width = {"vdd": WIDE, "vss": WIDE}    # net -> track and spine width, where WIDE
        self.spine_width = {}   # net -> spine width, where only the spine is wide
        self.tracks = {}    # net -> list of [y, x0, x1, loads]
        self.spines = {}    # net -> list of x
        self.wires = []     # for the density check
        self.taps = []      # ptap bars' lower edges
        self.y = 0.0        # top of what is placed
        self.half = 0.0     # widest row's half width
        self.labelled = set()
        self.devices = []   # every device's box, for the tap distance

    def w(self, net):
        return self.width.get(net, TW)

    def layer(self, key):
        return self.ly.layer(*L[key])

    def box(self, key, x0, y0, x1, y1):
        self.cell.shapes(self.layer(key)).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def via(self, key, x, y, size):
        h = size / 2
        self.box(key, x - h, y - h, x + h, y + h)

    def vias(self, key, x, y, nx, ny):
        for i in range(nx):
            for j in range(ny):
                self.via(key, x + (i - (nx - 1) / 2) * VIA_PITCH, y + (j - (ny - 1) / 2) * VIA_PITCH, VIA)

    def pcell(self, kind, params, x, y, mirror=False):
        """A kit PCell at (x, y), mirrored about the x axis if mirror."""
        cell = self.ly.create_cell(kind, LIB, params)
        if cell is None:
            raise RuntimeError(f"{kind}: no PCell in {LIB} (KLAYOUT_PATH unset?)")
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes_of(self, cell, key, trans):
        out = []
        it = cell.begin_shapes_rec(self.layer(key))
        while not it.at_end():
            out.append(it.shape().dbbox().transformed(it.dtrans()).transformed(trans))
            it.next()
        return sorted(set((b.left, b.bottom, b.right, b.top) for b in out))

    # ---- devices: each returns its stubs (x, y, 'up'|'dn', net, width, loads) and its box.
    # loads: (instance, share of its current) that the stub carries; name is the
    # schematic's instance, fingers its total finger count

    def mos(self, x, y, kind, w, l, ng, g, d, s, flip=False, name=None, fingers=None, strip=STUB,
            drain=STUB, down=False, tie=False, join=False):
        """One MOS instance; strips alternate s, d, s, ... from the left (from the right if
        flip, which mirrors the device). Its strips' stubs go up and its gate bar lies below,
        or the other way round if down. strip and drain widen the source and the drain
        strips' Metal1 and stubs, for current. tie joins the gate bar to the first drain
        strip (a diode); join runs the gate bar left into the previous device's instead of
        giving it a stub."""
        cell, tr = self.pcell(kind, {"w": w, "l": l, "ng": ng}, x, y, mirror=down)
        strips = self.shapes_of(cell, "m1", tr)
        n = len(strips) - 1
        nets = [s if (n - i if flip else i) % 2 == 0 else d for i in range(n + 1)]
        for i, b in enumerate(strips):
            width = strip if nets[i] == s else drain
            if width > STUB:
                xc = (b[0] + b[2]) / 2
                self.box("m1", xc - width / 2, b[1], xc + width / 2, b[3])
        gates = self.shapes_of(cell, "poly", tr)
        sg = -1 if down else 1                  # 1: the gate bar below the device, -1: above
        end = min(b[1] for b in strips) if down else max(b[3] for b in strips)
        total = fingers or ng
        stubs = []
        for i, b in enumerate(strips):
            near = 1 if i in (0, n) else 2
            loads = [(name, near / total)] if name else []
            stubs.append(((b[0] + b[2]) / 2, end, "dn" if down else "up", nets[i],
                          strip if nets[i] == s else drain, loads))
        # gate bar: poly beyond the fingers' ends, a contact on each, Metal1 over
        gx0, gx1 = gates[0][0] - 0.15, gates[-1][2] + 0.15
        gy = gates[0][3] if down else gates[0][1]          # finger ends, 0.18 off the active
        self.box("poly", gx0, gy, gx1, gy - sg * 0.40)
        for b in gates:
            self.via("cont", (b[0] + b[2]) / 2, gy - sg * 0.20, 0.16)
        cx = [(b[0] + b[2]) / 2 for b in gates]
        m1 = (gy - sg * 0.33, gy - sg * 0.07)
        self.box("m1", cx[0] - 0.13, m1[0], cx[-1] + 0.13, m1[1])
        if join:
            self.box("m1", x - GAP_MOS - 0.45, m1[0], cx[0], m1[1])
        tied = strips[0] if g == d == s else strips[nets.index(d)] if tie else None
        if tied:
            # the gate bar joined to a strip: a dummy's first one, or a diode's drain
            edge = tied[1] + 0.3 if not down else tied[3] - 0.3
            self.box("m1", min(tied[0], cx[0]), m1[0], max(tied[2], cx[0]), m1[1])
            self.box("m1", tied[0], m1[0], tied[2], edge)
        elif not join:
            stubs.append(((cx[0] + cx[-1]) / 2, m1[0], "up" if down else "dn", g, STUB, [],
                          (cx[0], cx[-1], True)))
        bb = cell.dbbox().transformed(tr)
        return stubs, db.DBox(bb.left, min(bb.bottom, gy - 0.40), bb.right, max(bb.top, gy + 0.40))

    def rppd(self, x, y, w, l, top, bot, name=None, stub=STUB):
        """An rppd standing upright: its upper contact bar to top, its lower one to bot."""
        cell, tr = self.pcell("rppd", {"w": w, "l": l, "b": 0}, x, y)
        bars = self.shapes_of(cell, "m1", tr)
        lo, hi = bars[0], bars[-1]
        xc = (lo[0] + lo[2]) / 2
        loads = [(name, 1.0)] if name else []
        slide = (lo[0] + stub / 2 + 0.05, lo[2] - stub / 2 - 0.05, False)
        return [(xc, hi[3], "up", top, stub, loads), (xc, lo[1], "dn", bot, stub, loads, slide)], \
            cell.dbbox().transformed(tr)

    def ntap(self, x, y, l, net="vdd"):
        """An ntap1 bar (1 um wide, NBL.a) standing beside a PMOS row; its stub goes up to net."""
        cell, tr = self.pcell("ntap1", {"w": "1u", "l": l}, x, y)
        m = self.shapes_of(cell, "m1", tr)[0]
        return [((m[0] + m[2]) / 2, m[3], "up", net, STUB, [])], cell.dbbox().transformed(tr)

    # ---- rows ----

    def slots(self, nets, edge, sign):
        """Track centres from edge outwards (sign -1 down, +1 up); None leaves a slot, and a
        (p, n) tuple puts a pair whose stubs lie on either side of the axis in one slot."""
        out = {}
        for net in nets:
            both = net if isinstance(net, tuple) else (net,)
            w = max(self.w(n) for n in both) if net else TW
            for n in both if net else ():
                out[n] = edge + sign * w / 2
            edge += sign * (w + SPACE)
        return out, edge - sign * SPACE

    def row(self, devices, dn=None, up=None, tap=True, centre=True):
        """devices: list of (function, gap after). The row is its own cell, centred on the
        block's axis, with a ptap bar below it unless tap is False. dn and up, if given,
        order the tracks from the devices outwards; None leaves a slot. dn "shared" puts the
        row right above the previous one, its dn stubs on that row's up tracks. A device
        given as (function, gap, x) is placed at x; centre False keeps the row's own x."""
        self.rows += 1
        self.cell = self.ly.create_cell(f"{self.name}_row{self.rows}")
        placed, x = [], 0.0
        for fn, gap, *at in devices:
            x = at[0] if at else x
            stubs, bb = fn(self, x, 0.0)
            placed.append((stubs, bb))
            x = bb.right + gap
        stubs = [s for st, _ in placed for s in st]
        boxes = [bb for _, bb in placed]
        shared = dn == "shared"
        dn = [] if shared else dn or list(dict.fromkeys(s[3] for s in stubs if s[2] == "dn"))
        up = up or list(dict.fromkeys(s[3] for s in stubs if s[2] == "up"))
        left, right = min(b.left for b in boxes), max(b.right for b in boxes)
        bottom, top = min(b.bottom for b in boxes), max(b.top for b in boxes)
        ydn, low = self.slots(dn, bottom - TRACK0, -1)
        yup, high = self.slots(up, top + TRACK0, 1)
        dx = snap(-(left + right) / 2) if centre else 0.0
        if shared:
            dy = snap(self.y + TRACK0 - bottom)
            ydn = {net: y - dy for net, y in self.last_up.items()}
            stubs = [self.clear(st, dx) for st in stubs]
        elif tap:
            self.taps.append(snap(self.y + TAPSEP))
            dy = snap(self.y + 2 * TAPSEP + TAP - low)
        else:
            dy = snap(self.y + 2 * TAPSEP - low)
        for sx, sy, side, net, width, loads, *_ in stubs:
            ty = (yup if side == "up" else ydn)[net]
            tw = self.w(net)
            nx, ny = vias_across(width), vias_across(tw)
            pw = max(0.26, (nx - 1) * VIA_PITCH + VIA + 2 * VIA_END, width)
            ph = max(0.34, (ny - 1) * VIA_PITCH + VIA + 2 * VIA_END)
            self.box("m1", sx - width / 2, sy, sx + width / 2, ty)
            self.box("m1", sx - pw / 2, ty - ph / 2, sx + pw / 2, ty + ph / 2)
            self.vias("v1", sx, ty, nx, ny)
            x_abs, y_abs = snap(sx + dx), snap(ty + dy)
            self.wires.append({"net": net, "layer": "Metal1", "width": width, "via": "Via1",
                               "vias": nx * ny, "loads": loads, "at": [x_abs, y_abs]})
            track = self.track(net, y_abs)
            track[1], track[2] = min(track[1], x_abs), max(track[2], x_abs)
            track[3].extend(loads)
        self.top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(db.DVector(dx, dy))))
        self.devices += [bb.moved(db.DVector(dx, dy)) for bb in boxes]
        self.cell = self.top
        self.y = snap(high + dy)
        self.last_up = {net: snap(y + dy) for net, y in yup.items()}
        self.last_stubs = [(snap(st[0] + dx), yup[st[3]] + dy, st[4], st[3]) for st in stubs if st[2] == "up"]
        self.half = max(self.half, (right - left) / 2)
        return {"left": left + dx, "right": right + dx, "bottom": bottom + dy, "top": top + dy,
                "boxes": [x.moved(db.DVector(dx, dy)) for x in boxes]}

    def clear(self, stub, dx):
        """A gate stub that drops onto the previous row's tracks, slid along its gate bar
        (to the free place nearest the bar's centre, then nearest the axis) so that it
        misses that row's stubs where they overlap in height."""
        if len(stub) < 7 or stub[2] != "dn":
            return stub
        x, y, side, net, width, loads, (lo, hi, grow) = stub
        end = self.last_up[net]

        def free(xc):
            def ok(px, py, pw, pn):
                gap = abs(xc + dx - px)
                if pn == net:       # the same track: vias coincide or keep their spacing
                    return abs(py - end) > 0.5 or gap < 0.005 or gap >= VIA_PITCH + 0.1
                return gap >= 0.18 + (max(0.34, width) + max(0.34, pw)) / 2 or py < end - 0.5
            return all(ok(*st) for st in self.last_stubs)

        # a gate bar may grow by 0.3 um either way, into the gap between devices
        grow = 0.3 if grow else 0.0
        cands = sorted({snap(lo - grow + k * 0.01) for k in range(int((hi - lo + 2 * grow) / 0.01 + 1e-6) + 1)},
                       key=lambda c: (abs(c - (lo + hi) / 2), abs(c + dx)))
        for c in cands:
            if free(c):
                if grow:
                    self.box("m1", min(c, lo) - 0.13, y, max(c, hi) + 0.13, y + 0.26)
                return (c, y, side, net, width, loads)
        raise RuntimeError(f"{self.name}: no free place for the {net} gate stub at {x + dx:.2f}")

    def track(self, net, y):
        for t in self.tracks.setdefault(net, []):
            if abs(t[0] - y) < 1e-6:
                return t
        t = [y, 1e9, -1e9, []]
        self.tracks[net].append(t)
        return t

    # ---- spines, caps, ring ----

    def channels(self, nets, margin=1.0):
        """Spine slots for nets (listed from the outside in) in the left channel, and
        their mirror images in the right one. Returns the channels' outer half width."""
        edge = -(self.half + margin)
        for net in reversed(nets):
            w = self.w(net) if net else TW
            if net:
                x = snap(edge - w / 2)
                self.spines.setdefault(net, []).append(x)
                if net not in self.single:
                    self.spines.setdefault(self.mirror.get(net, net), []).append(-x)
            edge -= w + SPACE
        return -edge

    def draw_spines(self, extra=None):
        """Each track reaches its spines and the mirror image of its counterpart's span
        (the twin net's track in the same row), so p and n tracks are equally long; Metal3
        spines join them, with Via2 arrays where they cross."""
        extra = extra or {}
        for net, xs in self.spines.items():
            for t in self.tracks.get(net, []):
                for x in xs:
                    t[1], t[2] = min(t[1], x), max(t[2], x)
        span = {}
        for net, ts in self.tracks.items():
            twin = self.mirror.get(net, net)
            for t in ts:
                u = next((v for v in self.tracks.get(twin, []) if abs(v[0] - t[0]) < 1e-6), t)
                if net in self.single or u is not t and min(t[2], u[2]) < max(t[1], u[1]):
                    span[id(t)] = (t[1], t[2])     # a pair split across the axis in one slot
                else:
                    span[id(t)] = (min(t[1], -u[2]), max(t[2], -u[1]))
        for net, ts in self.tracks.items():
            for t in ts:
                t[1], t[2] = span[id(t)]
        for net, xs in self.spines.items():
            ts = self.tracks.get(net, [])
            ys = sorted(set(t[0] for t in ts) | set(extra.get(net, [])))
            sw = self.spine_width.get(net, self.w(net))
            # a net with no DC current at its port: what one track brings the others take
            share = 1.0 if net in SUPPLIES else 0.5
            current = [(inst, share * part) for t in ts for inst, part in t[3]]
            for x in xs:
                for t in ts:
                    nx, ny = vias_across(sw), vias_across(self.w(net))
                    self.vias("v2", x, t[0], nx, ny)
                    self.wires.append({"net": net, "layer": None, "width": None, "via": "Via2",
                                       "vias": nx * ny, "loads": t[3], "at": [x, t[0]]})
                self.box("m3", x - sw / 2, ys[0] - 0.45, x + sw / 2, ys[-1] + 0.45)
                self.wires.append({"net": net, "layer": "Metal3", "width": sw, "via": None,
                                   "vias": 0, "loads": current, "at": [x, ys[0]]})
                if net in self.ports and net not in self.labelled:
                    self.labelled.add(net)
                    ym = (ys[0] + ys[-1]) / 2
                    self.box("m3pin", x - sw / 2, ym - 0.3, x + sw / 2, ym + 0.3)
                    self.top.shapes(self.layer("m3lbl")).insert(db.DText(net, db.DTrans(db.DVector(x, ym))))

    def draw_tracks(self):
        for net, ts in self.tracks.items():
            tw = self.w(net)
            for y, x0, x1, loads in ts:
                self.box("m2", x0 - 0.45, y - tw / 2, x1 + 0.45, y + tw / 2)
                self.wires.append({"net": net, "layer": "Metal2", "width": tw, "via": None,
                                   "vias": 0, "loads": loads, "at": [x0, y]})

    def cmim(self, x, y, w, top, bot, xs_top, xs_bot, y_top, y_wire, x_bot):
        """cap_cmim at (x, y): the top plate (TopMetal1) by a tab and TopVia1 to the spine
        at xs_top, level y_top; the bottom plate (Metal5) by a tab down at x_bot to a Metal4
        wire at y_wire that runs to the spine at xs_bot."""
        self.pcell("cmim", {"w": f"{w}u", "l": f"{w}u"}, x, y)
        self.box("m5", x_bot - 0.4, y_wire - 0.4, x_bot + 0.4, y)
        self.via("v4", x_bot, y_wire, VIA)
        self.box("m4", min(x_bot, xs_bot) - 0.25, y_wire - 0.25, max(x_bot, xs_bot) + 0.25, y_wire + 0.25)
        self.via("v3", xs_bot, y_wire, VIA)
        inner = x + 1.0 if xs_top < x else x + w - 1.0
        self.box("tm1", xs_top, y_top - 0.82, inner, y_top + 0.82)
        self.box("tm1", xs_top - 0.9, y_top - 0.82, xs_top + 0.9, y_top + 0.82)
        self.via("tv1", xs_top, y_top, 0.42)
        self.via("m5", xs_top, y_top, 0.80)
        for k in ("v4", "v3"):
            self.via(k, xs_top, y_top, VIA)
        self.via("m4", xs_top, y_top, 0.50)

    def ring(self, xv, margin=1.5, width=1.0):
        """ptap1 bars round the block, and across it between the vss spines (at +-xv) at
        each reserved bar."""
        bb = self.top.dbbox()
        x0, y0 = snap(bb.left - margin - width), snap(bb.bottom - margin - width)
        x1, y1 = snap(bb.right + margin), snap(bb.top + margin)
        wl = f"{width}u"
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
        taps = [db.DBox(x0, y0, x1 + width, y0 + width), db.DBox(x0, y1, x1 + width, y1 + width),
                db.DBox(x0, y0, x0 + width, y1 + width), db.DBox(x1, y0, x1 + width, y1 + width)]
        for yb in self.taps:
            half = snap(-xv + 0.6)
            self.pcell("ptap1", {"w": f"{2 * half}u", "l": f"{TAP}u"}, -half, yb)
            taps.append(db.DBox(-half, yb, half, yb + TAP))
        # latch-up: every device within 20 um of a ptap (the kit's LU.b)
        def gap(a, b):
            dx = max(0.0, a.left - b.right, b.left - a.right)
            dy = max(0.0, a.bottom - b.top, b.bottom - a.top)
            return (dx * dx + dy * dy) ** 0.5
        self.tap_distance = max(min(gap(d, t) for t in taps) for d in self.devices)
        return x0, y0, x1 + width, y1 + width

    def write(self):
        print(f"{self.name}: farthest device from a ptap {self.tap_distance:.1f} um")
        if self.tap_distance > 20:
            raise RuntimeError(f"{self.name}: a device lies {self.tap_distance:.1f} um from a ptap (LU.b: 20 um)")
        os.makedirs(OUT, exist_ok=True)
        self.ly.write(os.path.join(OUT, f"{self.name}.gds"))
        with open(os.path.join(OUT, f"{self.name}.wires.json"), "w") as f:
            json.dump({"cell": self.name, "pairs": self.balanced, "wires": self.wires}, f, indent=0)


def nmos(w, l, ng, g, d, s, flip=False, **kw):
    return lambda b, x, y: b.mos(x, y, "nmos", w, l, ng, g, d, s, flip, **kw)


def pmos(w, l, ng, g, d, s, flip=False, **kw):
    return lambda b, x, y: b.mos(x, y, "pmos", w, l, ng, g, d, s, flip, **kw)


def res(w, l, top, bot, name=None, stub=STUB):
    return lambda b, x, y: b.rppd(x, y, w, l, top, bot, name, stub)


def ntap(l, net="vdd"):
    return lambda b, x, y: b.ntap(x, y, l, net)


def place(b, devs, gap, dn=None, up=None, tap=True):
    return b.row([(f, gap) for f in devs], dn=dn, up=up, tap=tap)


def finish(b, left, local=(), cap=None, caps=()):
    """Spines in both channels (left listed from the outside in, after vss; None leaves a
    slot), local spines just beside the rows for the nets in local (p side listed), the
    boost cap as two halves connected anti-parallel outside the channels (or up to two caps
    to vss, (size, net), one each side), the ring, and the ptap bars tied to the vss
    spines. A port with one track and no spine is labelled on its track."""
    def reach(net):
        twin = b.mirror.get(net, net)
        if net in b.single:
            side = b.single[net]
            return max(side * v for t in b.tracks[net] for v in (t[1], t[2]))
        return max([-t[1] for t in b.tracks[net]] + [t[2] for t in b.tracks[twin]])

    last = {-1: -1e9, 1: -1e9}
    for net in sorted(local, key=reach):
        side = b.single.get(net, -1)
        sides = (side,) if net in b.single else (-1, 1)
        u = snap(max([reach(net) + 1.0] + [last[k] + TW + SPACE for k in sides]))
        for k in sides:
            last[k] = u
        x = side * u
        twin = b.mirror.get(net, net)
        b.spines.setdefault(net, []).append(x)
        if net not in b.single:
            b.spines.setdefault(twin, []).append(-x)
        b.half = max(b.half, -x + 1.0)
    outer = b.channels(["vss"] + left)
    xv = b.spines["vss"][0]
    extra = {"vss": [b.taps[0] - 3.0, b.y + 3.0]}
    if cap:
        w, top, bot = cap
        xs = [x for x in b.spines[top] if x < 0][0]     # top's spine, left; bot's mirrors it
        xc = snap(outer + 1.5)                           # caps' inner edge
        cy = snap(b.taps[0])
        y_top = snap(cy + w / 2)
        y_wires = (snap(cy - 1.6), snap(cy - 2.6))
        # left half: top plate to top (left), bottom plate to bot (right); the right half mirrors it
        b.cmim(snap(-xc - w), cy, w, top, bot, xs, -xs, y_top, y_wires[0], snap(-xc - 1.0))
        b.cmim(xc, cy, w, bot, top, -xs, xs, y_top, y_wires[1], snap(xc + 1.0))
        extra.update({top: [y_top, y_wires[1]], bot: [y_top, y_wires[0]]})
        extra["vss"] = [min(y_wires) - 1.5, max(b.y, cy + w) + 1.5]
    cy, tops = snap(b.taps[0]), []
    for side, (w, top) in zip((-1, 1), caps):
        xs = [x for x in b.spines[top] if x * side > 0][0]
        xc = snap(outer + 1.5)
        x = snap(-xc - w) if side < 0 else xc
        y_top, y_wire = snap(cy + w / 2), snap(cy - 1.6)
        b.cmim(x, cy, w, top, "vss", xs, side * -xv, y_top, y_wire, snap(side * (xc + 1.0)))
        extra.setdefault(top, []).append(y_top)
        tops.append(cy + w)
        extra["vss"] = [y_wire - 1.5, max([b.y] + tops) + 1.5]
    b.draw_spines(extra)
    for net in b.ports:
        if net in b.tracks and net not in b.spines:
            y, xa, xb = b.tracks[net][0][:3]
            xl = snap(xb) if net in b.right else snap(xa)
            b.box("m2pin", xl - 0.3, y - b.w(net) / 2, xl + 0.3, y + b.w(net) / 2)
            b.top.shapes(b.layer("m2lbl")).insert(db.DText(net, db.DTrans(db.DVector(xl, y))))
    close(b, xv)


def close(b, xv):
    """The ring, the vss spines (at +-xv) down and up to it with Via1 and Via2 at each ptap
    bar, and the tracks."""
    x0, y0, x1, y1 = b.ring(xv)
    for x in (xv, -xv):
        b.box("m3", x - WIDE / 2, y0 + 0.1, x + WIDE / 2, y1 - 0.1)
        for y in [y0 + 0.5, y1 - 0.5] + [yb + TAP / 2 for yb in b.taps]:
            b.box("m2", x - WIDE / 2, y - 0.4, x + WIDE / 2, y + 0.4)
            b.vias("v1", x, y, 2, 2)
            b.vias("v2", x, y, 2, 2)
    b.draw_tracks()


SUPPLIES = ["vdd", "vss"]


def pa1():
    b = Block("aitrx_pa1", [("inp", "inn"), ("d1", "d2"), ("s1", "s2"), ("outn", "outp")])
    b.width.update({n: WIDE for n in ("vdd", "vss", "tl")})
    # sizes as cells/aitrx_pa1.spice
    pair = ("60u", "0.3u", 6)         # one half of xm1 or xm2 (120u, ng 12)
    dum_pair = ("10u", "0.3u", 1)
    tail = ("48u", "0.5u", 12)
    dum_tail = ("4u", "0.5u", 1)
    casc = ("12u", "0.13u", 4)
    rl, rs = ("2u", "6.66u"), ("4u", "2.25u")
    cap = 36.47                       # each half of the 4 pF boost cap (um square)
    place(b, [nmos(*dum_tail, "vss", "vss", "vss"), nmos(*tail, "vbn", "tl", "vss", name="xt"),
              nmos(*dum_tail, "vss", "vss", "vss")], GAP_MOS,
          dn=["vss", "vbn"], up=["vss", None, "tl"])
    # input pair, common centroid A B B A (the right B A mirrored), dummies at the ends
    place(b, [nmos(*dum_pair, "vss", "vss", "vss"),
              nmos(*pair, "inp", "d1", "s1", name="xm1", fingers=12),
              nmos(*pair, "inn", "d2", "s2", name="xm2", fingers=12),
              nmos(*pair, "inn", "d2", "s2", True, name="xm2", fingers=12),
              nmos(*pair, "inp", "d1", "s1", True, name="xm1", fingers=12),
              nmos(*dum_pair, "vss", "vss", "vss")], GAP_MOS,
          dn=["inp", None, "inn"], up=["vss", None, "s1", "s2", None, "d1", "d2"])
    place(b, [nmos(*casc, "vdd", "outn", "d1", name="xc1"),
              nmos(*casc, "vdd", "outp", "d2", True, name="xc2")], GAP_MOS,
          dn=["vdd"], up=["d1", "d2", None, "outn", None, "outp", None, "tl", "vss"])
    # loads and degeneration mirrored, dummies of the loads' size at the ends
    place(b, [res(*rl, "vss", "vss"), res(*rl, "vdd", "outn", "xrl1", WIDE),
              res(*rs, "s1", "tl", "xrs1", WIDE), res(*rs, "s2", "tl", "xrs2", WIDE),
              res(*rl, "vdd", "outp", "xrl2", WIDE), res(*rl, "vss", "vss")], GAP_RES,
          dn="shared", up=["s1", "s2", None, "vdd", "vss"])
    finish(b, ["vdd", "vbn", "tl", "s1"], local=["d1"], cap=(cap, "s1", "s2"))
    return b


def pa2():
    b = Block("aitrx_pa2", [("inp", "inn"), ("s1", "s2"), ("outn", "outp")])
    b.width.update({n: WIDE for n in ("vdd", "vss", "tl", "ptop")})
    # sizes as cells/aitrx_pa2.spice
    pair = ("11u", "0.22u", 2)        # one half of xm1 or xm2 (22u, ng 4)
    dum_pair = ("6u", "0.22u", 1)
    tail = ("40u", "0.5u", 10)
    dum_tail = ("4u", "0.5u", 1)
    rl, rs = ("2u", "9.28u"), ("2u", "1.69u")
    rcm = ("4u", "1.3u")               # common-mode rppd from vdd to the loads' top
    cap = 21.6                         # each half of the 1.4 pF boost cap (um square)
    place(b, [nmos(*dum_tail, "vss", "vss", "vss"), nmos(*tail, "vbn", "tl", "vss", name="xt"),
              nmos(*dum_tail, "vss", "vss", "vss")], GAP_MOS,
          dn=["vss", "vbn"], up=["vss", None, "tl"])
    # input pair, common centroid A B B A (the right B A mirrored), dummies at the ends
    place(b, [nmos(*dum_pair, "vss", "vss", "vss"),
              nmos(*pair, "inp", "outn", "s1", name="xm1", fingers=4),
              nmos(*pair, "inn", "outp", "s2", name="xm2", fingers=4),
              nmos(*pair, "inn", "outp", "s2", True, name="xm2", fingers=4),
              nmos(*pair, "inp", "outn", "s1", True, name="xm1", fingers=4),
              nmos(*dum_pair, "vss", "vss", "vss")], GAP_MOS,
          dn=["inp", None, "inn"], up=["vss", None, "s1", "s2", None, "outn", None, "outp", None, "ptop", "tl"])
    place(b, [res(*rl, "vss", "vss"), res(*rl, "ptop", "outn", "xrl1", WIDE),
              res(*rs, "s1", "tl", "xrs1", WIDE), res(*rcm, "vdd", "ptop", "xrcm", WIDE),
              res(*rs, "s2", "tl", "xrs2", WIDE), res(*rl, "ptop", "outp", "xrl2", WIDE),
              res(*rl, "vss", "vss")], GAP_RES,
          dn="shared", up=["s1", "s2", None, "ptop", "vdd", "vss"])
    finish(b, ["vdd", "vbn", "tl", "ptop", "s1"], cap=(cap, "s1", "s2"))
    return b


def comp():
    b = Block("aitrx_comp", [("inp", "inn"), ("s1", "s2"), ("outn", "outp")])
    b.width.update({n: WIDE for n in ("vdd", "vss", "s1", "s2")})
    b.spine_width.update({n: WIDE for n in ("outn", "outp")})
    # sizes as cells/aitrx_comp.spice
    pair = ("8u", "0.18u", 2)         # one half of xm1 or xm2 (16u, ng 4)
    dum_pair = ("4u", "0.18u", 1)
    tail = ("16u", "0.5u", 4)         # one half of xt1 or xt2 (32u, ng 8)
    dum_tail = ("4u", "0.5u", 1)
    rd = ("1.5u", "0.5u")             # each half of the degeneration
    diode = ("3.2u", "0.13u", 2)
    cross = ("8u", "0.13u", 2)
    dum_p = ("4u", "0.13u", 1)
    cap = 8.15                         # each half of the 200 fF bypass (um square)
    # tails in two rows, A B over B A, dummies at the ends
    place(b, [nmos(*dum_tail, "vss", "vss", "vss"),
              nmos(*tail, "vbn", "s1", "vss", name="xt1", fingers=8),
              nmos(*tail, "vbn", "s2", "vss", True, name="xt2", fingers=8),
              nmos(*dum_tail, "vss", "vss", "vss")], GAP_MOS,
          dn=["vss", "vbn"], up=["vss", None, "s1", "s2"])
    place(b, [nmos(*dum_tail, "vss", "vss", "vss"),
              nmos(*tail, "vbn", "s2", "vss", name="xt2", fingers=8),
              nmos(*tail, "vbn", "s1", "vss", True, name="xt1", fingers=8),
              nmos(*dum_tail, "vss", "vss", "vss")], GAP_MOS,
          dn=["vss", "vbn"], up=["vss", None, "s1", "s2"], tap=False)
    place(b, [res(*rd, "vss", "vss"), res(*rd, "s1", "sm", "xrd1"), res(*rd, "s2", "sm", "xrd2"),
              res(*rd, "vss", "vss")], GAP_RES, dn=["sm", "vss"], up=["s1", "s2", None, "vss"])
    # pair A B B A, dummies at the ends
    place(b, [nmos(*dum_pair, "vss", "vss", "vss"),
              nmos(*pair, "inp", "outn", "s1", name="xm1", fingers=4),
              nmos(*pair, "inn", "outp", "s2", name="xm2", fingers=4),
              nmos(*pair, "inn", "outp", "s2", True, name="xm2", fingers=4),
              nmos(*pair, "inp", "outn", "s1", True, name="xm1", fingers=4),
              nmos(*dum_pair, "vss", "vss", "vss")], GAP_MOS,
          dn=["inp", None, "inn"], up=["s1", "s2", None, "outn", None, None, "outp", None, "vdd", "vss"])
    # PMOS loads in one well, mirrored, ntap bars at its ends
    r = place(b, [ntap("4u"), pmos(*dum_p, "vdd", "vdd", "vdd"),
                  pmos(*diode, "outn", "outn", "vdd", name="xd1", strip=0.26),
                  pmos(*cross, "outp", "outn", "vdd", name="xx1", strip=0.26),
                  pmos(*cross, "outn", "outp", "vdd", True, name="xx2", strip=0.26),
                  pmos(*diode, "outp", "outp", "vdd", True, name="xd2", strip=0.26),
                  pmos(*dum_p, "vdd", "vdd", "vdd"), ntap("4u")], 0.8,
              dn="shared", up=["vdd", None, "outn", None, None, "outp"])
    b.box("nwell", r["left"] - 0.4, r["bottom"] + 0.1, r["right"] + 0.4, r["top"] + 0.4)
    finish(b, ["vdd", "vbn", "s1"], local=["outn"], cap=(cap, "s1", "s2"))
    return b


def term():
    b = Block("aitrx_term", [("coilp", "coiln")], ports=["coilp", "coiln", "vcm", "vss"])
    # sizes as cells/aitrx_term.spice; halves mirrored, dummies of their size at the ends
    half = ("4u", "0.82u")
    place(b, [res(*half, "vss", "vss"), res(*half, "coilp", "vcm", "xrp"),
              res(*half, "coiln", "vcm", "xrn"), res(*half, "vss", "vss")], GAP_RES,
          dn=["vcm", None, "vss"], up=[("coilp", "coiln"), None, "vss"])
    finish(b, [])
    return b


def buf():
    b = Block("aitrx_buf", [("inn", "inp")], ports=["inp", "inn", "out", "en", "vdd", "vss"])
    # sizes as cells/aitrx_buf.spice
    small = ("0.5u", "0.13u", 1)
    pair = ("4u", "0.13u", 2)          # xp1, xp2
    n1, n2 = ("2u", "0.13u", 2), ("2.2u", "0.13u", 2)
    inv_p, inv_n = ("3u", "0.13u", 1), ("1.5u", "0.13u", 1)
    # NMOS below, PMOS above, in columns at the same x, so that a and y each stay on one
    # short track between the rows (the strips facing it, the mirror's gates joined and tied
    # to xn1's drain); the input pair's columns sit either side of the axis
    one, two, gap = 0.81, 1.32, GAP_MOS
    xs = {"p1": -gap / 2 - two}
    xs["eun"] = xs["p1"] - gap - one
    xs["iep"] = xs["eun"] - gap - one
    xs["p2"] = gap / 2
    xs["dup"] = xs["p2"] + two + gap
    xs["euy"] = xs["dup"] + one + gap
    xs["ip"] = xs["euy"] + one + gap
    b.row([(nmos(*small, "en", "enb", "vss", name="xien", down=True), gap, xs["iep"]),
           (nmos(*small, "enb", "a", "vss", name="xeda"), gap, xs["eun"]),
           (nmos(*n1, "a", "a", "vss", name="xn1", strip=0.26, drain=0.26, tie=True), gap, xs["p1"]),
           (nmos(*n2, "a", "y", "vss", True, name="xn2", strip=0.26, drain=0.26, join=True), gap, xs["p2"]),
           (nmos(*inv_n, "y", "out", "vss", name="xin", down=True), gap, xs["ip"])],
          dn=["enb", "out", "vss"], up=["vss", "a", None, "y", "en", "vdd"],
          centre=False)
    r = b.row([(ntap("2u"), gap, xs["iep"] - 1.0 - gap),
               (pmos("1u", "0.13u", 1, "en", "enb", "vdd", name="xiep"), gap, xs["iep"]),
               (pmos(*small, "en", "inn", "vdd", name="xeun"), gap, xs["eun"]),
               (pmos(*pair, "inn", "a", "vdd", name="xp1", strip=0.26, down=True), gap, xs["p1"]),
               (pmos(*pair, "inp", "y", "vdd", True, name="xp2", strip=0.26, down=True), gap, xs["p2"]),
               (pmos(*small, "vdd", "inp", "vdd", True, name="xdup"), gap, xs["dup"]),
               (pmos("1u", "0.13u", 1, "en", "y", "vdd", name="xeuy", down=True), gap, xs["euy"]),
               (pmos(*inv_p, "y", "out", "vdd", name="xip"), gap, xs["ip"])],
              dn="shared", up=[("inn", "inp"), None, "enb", "en", "out", "vdd"], centre=False)
    b.box("nwell", r["left"] - 0.4, r["bottom"] - 0.3, r["right"] + 0.4, r["top"] + 0.4)
    # one pSD over the PMOS, where devices facing either way would leave notches between them
    pm = r["boxes"][1:]
    b.box("psd", pm[0].left, min(x.bottom for x in pm), pm[-1].right, max(x.top for x in pm))
    b.single.update({"en": -1, "enb": -1, "out": 1})
    finish(b, ["vdd"], local=["en", "enb", "out"])
    return b


def bias():
    b = Block("aitrx_bias", ports=["ibias", "en", "vbn", "vcm", "vdd", "vss"])
    # sizes as cells/aitrx_bias.spice
    unit = ("4u", "0.5u", 1)
    small = ("0.5u", "0.13u", 1)
    dum = ("4u", "0.5u", 1)
    # the NMOS mirror side by side between dummies, then the switches
    place(b, [nmos(*dum, "vss", "vss", "vss"), nmos(*unit, "nd", "nd", "vss", name="xm0"),
              nmos(*unit, "nd", "np", "vss", True, name="xm1"), nmos(*dum, "vss", "vss", "vss"),
              nmos(*small, "enb", "nd", "vss", name="xpd"),
              nmos("2u", "0.13u", 1, "enb", "vbn", "vss", name="xpv"),
              nmos(*small, "enb", "vcm", "vss", name="xvd"),
              nmos(*small, "en", "enb", "vss", name="xien_n")], GAP_MOS)
    # vcm's replica and the two resistors
    place(b, [nmos("23u", "0.3u", 3, "vcm", "vcm", "xs", name="xrep"),
              res("1u", "3.6u", "nd", "vbn", "xrvb"), res("1u", "18.8u", "xs", "vss", "xrh")], GAP_RES)
    # the PMOS mirror A B B A in one well with the enable devices
    half = ("20u", "0.5u", 4)
    r = place(b, [ntap("4u"), pmos(*half, "np", "np", "vdd", name="xp0", fingers=8),
                  pmos(*half, "np", "vcm", "vdd", name="xp1", fingers=8),
                  pmos(*half, "np", "vcm", "vdd", True, name="xp1", fingers=8),
                  pmos(*half, "np", "np", "vdd", True, name="xp0", fingers=8),
                  pmos(*small, "en", "np", "vdd", name="xpu"),
                  pmos("1u", "0.13u", 1, "en", "enb", "vdd", name="xien_p"), ntap("4u")], GAP_MOS, tap=False)
    b.box("nwell", r["left"] - 0.4, r["bottom"] + 0.1, r["right"] + 0.4, r["top"] + 0.4)
    # the ibias switch in its own well, tied to ibias
    r = place(b, [ntap("4u", "ibias"), pmos("8u", "0.13u", 2, "enb", "nd", "ibias", name="xsw"),
                  ntap("4u", "ibias")], GAP_MOS)
    b.box("nwell", r["left"] - 0.4, r["bottom"] + 0.1, r["right"] + 0.4, r["top"] + 0.4)
    finish(b, ["vdd", "ibias", "en", "enb", "nd", "np", "vbn", "vcm", "xs"],
           caps=[(18.3, "vbn"), (25.8, "vcm")])
    return b


def inj():
    b = Block("aitrx_inj", ports=["outp", "outn", "code4", "code3", "code2", "code1", "code0", "pol", "fire",
                                  "test_en", "en", "vbn", "vdd", "vss"])
    b.balanced = [("outp", "outn"), ("tp", "tn")]
    b.width.update({n: WIDE for n in ("vdd", "vss", "vdump")})
    bits = (4, 3, 2, 1, 0)
    sides = ("p", "n")
    unit = 0.765                       # xnret and dummies: the unit of the first sizing
    width = {4: 1.055, 3: 1.025, 2: 1.035, 1: 1.2, 0: 1.395}    # xns fingers a bit, as cells/aitrx_inj.spice
    pitch = 0.81 + GAP_MOS             # one-finger logic device and its gap
    gate_w = 4 * pitch + 0.81

    def um(v):
        return f"{v:g}u"

    def tuples(prefix):
        return tuple(f"{prefix}{s}{k}" for s in sides for k in bits)

    Y, N1, N2, H, HB, S, BOT = (tuples(p) for p in ("y", "n1", "n2", "h", "hb", "s", "b"))

    # bit slices: each bit's gate, switches and current source in one column of rows, p left, n mirrored
    centre, gap = 10.0, 2.2
    slices, edge = {}, -centre / 2
    for k in reversed(bits):
        wide = max(2 ** k * 0.88 + 0.3, gate_w)
        slices[("p", k)] = (snap(edge - gap - wide), snap(edge - gap))
        edge = slices[("p", k)][0]
    for k in bits:
        lo, hi = slices[("p", k)]
        slices[("n", k)] = (-hi, -lo)

    def at(s, k, w):
        lo, hi = slices[(s, k)]
        return snap((lo + hi - w) / 2)

    # ---- bottom: switches (left), the capacitor array, the vbi filter (right) ----
    cp, rp, cu = 6.5, 6.8, 3.3         # array column and row pitch, unit side
    y0 = 1.0
    xm = [snap((c - 5) * cp + (cp - cu) / 2) for c in range(10)]
    right_end = xm[9] + cu
    tp_bus = (snap(xm[0] - 4.8), snap(xm[0] - 2.8))
    tn_bus = (snap(right_end + 2.8), snap(right_end + 4.8))
    x_tp, x_tn = snap(xm[0] - 3.8), snap(xm[0] - 5.2)
    y_tp, y_tn = snap(y0 + rp + cu / 2), snap(y0 + cu / 2)

    # switches and clamps in one well at the left edge, mirrored about the row: outp and its
    # tp above, outn and its tn below, so that the two outputs keep apart
    sw = [(ntap("1u"), 0.24), (pmos("0.5u", "0.13u", 1, "ten", "tp", "vdd", name="xclp"), 0.31),
          (pmos("5u", "0.13u", 2, "ten_b", "outp", "tp", name="xswp"), 0.31),
          (pmos("5u", "0.13u", 2, "ten_b", "outn", "tn", True, name="xswn", down=True), 0.31),
          (pmos("0.5u", "0.13u", 1, "ten", "tn", "vdd", True, name="xcln", down=True), 0.31), (ntap("1u"), 0.24)]
    widths = [1.0, 0.81, 1.32, 1.32, 0.81, 1.0]
    x = snap(slices[("p", 4)][0] - 2.2)
    placed = []
    for (fn, over), w in zip(sw, widths):
        x += over
        placed.append((fn, 0.0, snap(x)))
        x += w + over + 0.3
    b.y = 0.0
    r = b.row(placed, dn=["outn", "tn", "ten_b", "ten", "vdd"], up=["outp", "tp", "ten_b", "ten", "vdd"],
              tap=False, centre=False)
    b.box("nwell", r["left"] - 0.4, r["bottom"] - 0.3, r["right"] + 0.4, r["top"] + 0.4)
    pm = r["boxes"][1:5]
    b.box("psd", pm[0].left, min(v.bottom for v in pm), pm[-1].right, max(v.top for v in pm))
    top_sw = b.y

    # vbi filter: the resistor upright right of the array's bus, its capacitor beside it
    xc = snap(tn_bus[1] + 2.0)
    x_r = snap(xc + 20.0 + 2.0)
    b.y = top_sw            # clear of the switches' full-width vdd tracks
    b.row([(res("0.5u", "18.5u", "vbi", "vbn", name="xrvbi"), 0.0, x_r)], dn=["vbn"], up=["vbi"],
          tap=False, centre=False)
    top_r = b.y
    x_vbn = snap(x_r + 2.0)

    # unit array: 8 x 8 units and a ring of dummies. Rows alternate p and n (odd rows p), so
    # both sides see the same surroundings; every row has the same column pattern of bits,
    # and the bits' bottom plates drop to Metal3 lines under their columns
    pattern = [None, 4, 3, 4, 2, "x", 4, 3, 4, None]
    mixed = {1: 1, 3: 0, 5: None, 7: 1, 2: 1, 4: None, 6: 0, 8: 1}   # the "x" column, by row
    lines = {}
    for c in range(1, 9):
        if pattern[c] == "x":
            for net, o in zip(("bp1", "bp0", "bn1", "bn0"), (-0.2, 0.8, 2.5, 3.5)):
                lines.setdefault(net, []).append(snap(xm[c] + o))
        else:
            k = pattern[c]
            for net, o in zip((f"bp{k}", f"bn{k}"), (0.55, 2.75)):
                lines.setdefault(net, []).append(snap(xm[c] + o))
    stacks = []
    for row in range(10):
        ym = snap(y0 + row * rp)
        s = "p" if row % 2 else "n"
        top = "tp" if s == "p" else "tn"
        for c in range(10):
            b.pcell("cmim", {"w": "3.3u", "l": "3.3u"}, xm[c], ym)
            ring_unit = row in (0, 9) or c in (0, 9)
            k = None if ring_unit else pattern[c] if pattern[c] != "x" else mixed[row]
            if k is not None:
                net = f"b{s}{k}"
                xl = [v for v in lines[net] if xm[c] - 0.7 < v < xm[c] + cu + 0.7][0]
                stacks.append((xl, snap(ym - 0.3)))
            elif row not in (0, 9):
                # a dummy: bottom plate to its row's top plate by a TopVia1 beside the MIM
                xv = snap(xm[c] - 0.45) if c == 0 else snap(xm[c] + cu + 0.45)
                b.box("m5", min(xv, xm[c]) - 0.5 if c == 0 else xm[c] + cu, ym - 0.6,
                      xm[c] if c == 0 else xv + 0.5, ym + cu + 0.6)
                b.via("tv1", xv, snap(ym + cu / 2), 0.42)
        if row in (0, 9):
            b.box("m5", xm[0] - 0.6, ym - 0.6, right_end + 0.6, ym + cu + 0.6)
            for c in range(9):
                b.via("tv1", snap((xm[c] + cu + xm[c + 1]) / 2), snap(ym + cu / 2), 0.42)
        # top plates of the row on one TopMetal1 strap, to the tp bus (left) or the tn bus (right)
        x0 = tp_bus[0] if s == "p" else snap(xm[0] - 1.1)
        x1 = snap(right_end + 1.1) if s == "p" else tn_bus[1]
        if row == 0:
            x0 = snap(x_tn - 0.8)
        b.box("tm1", x0, ym + 0.39, x1, ym + 2.91)
    b.box("tm1", tp_bus[0], y0 + rp + 0.39, tp_bus[1], y0 + 9 * rp + 2.91)
    b.box("tm1", tn_bus[0], y0 + 0.39, tn_bus[1], y0 + 8 * rp + 2.91)
    for xs, ys in ((x_tp, y_tp), (x_tn, y_tn)):
        b.via("tv1", xs, ys, 0.42)
        b.via("m5", xs, ys, 0.80)
        b.via("v4", xs, ys, VIA)
        b.via("m4", xs, ys, 0.50)
        b.via("v3", xs, ys, VIA)
    for xs, ys in stacks:
        b.via("v4", xs, ys, VIA)
        b.via("m4", xs, ys, 0.38)
        b.via("v3", xs, ys, VIA)
    array_top = snap(y0 + 9 * rp + cu + 0.6)

    # the bottom plates' band: one track a net, joined to the column lines below it
    b.y = max(array_top + 0.4, top_sw, top_r)
    band = {}
    for net in BOT:
        band[net] = snap(b.y + TW / 2)
        t = b.track(net, band[net])
        t[1], t[2] = min(lines[net]), max(lines[net])
        b.y = snap(b.y + TW + SPACE)
    column_lines = [(x, snap(y0 + rp - 0.3 - 0.25), band[net] + 0.45, net) for net in BOT for x in lines[net]]
    for x, ya, yb, net in column_lines:
        b.box("m3", x - TW / 2, ya, x + TW / 2, yb)
        b.via("v2", x, band[net], VIA)
    b.y = snap(b.y - SPACE)

    # ---- return mirrors (xps, with xpdio's units) ----
    def xps(s, k, n):
        return pmos(um(n * 0.5), "2u", n, "vbr", f"b{s}{k}", "vdd", s == "n", name=f"xb{s}{k}.xps", fingers=2 ** k)

    dio = pmos("4u", "2u", 8, "vbr", "vbr", "vdd", name="xpdio", fingers=64, tie=True)
    nt = ntap("1u")
    rows = []
    rows.append(place(b, [nt, xps("p", 4, 8), nt, xps("p", 4, 8), nt, xps("n", 4, 8), nt, xps("n", 4, 8), nt],
                      0.6, dn=["vbr"], up=["vdd", ("bp4", "bn4")]))
    rows.append(place(b, [nt, xps("p", 3, 8), nt, xps("p", 2, 4), xps("p", 1, 2), xps("p", 0, 1), nt,
                          pmos("0.5u", "0.13u", 1, "ten", "vbr", "vdd", name="xpoff"),
                          pmos("10u", "0.13u", 4, "ten_b", "vdump", "vdd", name="xdmp", strip=0.26, drain=0.26), nt,
                          xps("n", 0, 1), xps("n", 1, 2), xps("n", 2, 4), nt, xps("n", 3, 8), nt], 0.6,
                      dn=["vbr", "ten", "ten_b"],
                      up=["vdd", ("bp3", "bn3"), ("bp2", "bn2"), ("bp1", "bn1"), ("bp0", "bn0"), "vbr", "vdump"],
                      tap=False))
    for tap in (True, False):
        rows.append(place(b, [nt, dio, nt, dio, nt, dio, nt, dio, nt], 0.6, dn=[], up=["vdd", "vbr"], tap=tap))
    for r in rows:
        b.box("nwell", r["left"] - 0.4, r["bottom"] + 0.1, r["right"] + 0.4, r["top"] + 0.4)

    # ---- current sources, switches, steering ----
    def mirror(s, k, fn, w):
        return (fn, 0.0, at(s, k, w))

    dummy = nmos(um(unit), "0.5u", 1, "vss", "vss", "vss")
    devs = [(dummy, 0.0, snap(slices[("p", 4)][0] - 1.18 - 1.0))]
    for s in sides:
        for k in bits:
            n = 2 ** k
            devs.append(mirror(s, k, nmos(um(n * width[k]), "0.5u", n, "vbi", f"s{s}{k}", "vss", s == "n",
                                          name=f"xb{s}{k}.xns"), n * 0.88 + 0.3))
    devs += [(nmos(um(unit), "0.5u", 1, "vbi", "vbr", "nre", name="xnret"), 0.0, -1.6),
             (nmos("2u", "0.13u", 1, "ten", "nre", "vss", name="xnren"), 0.0, 0.3),
             (dummy, 0.0, snap(slices[("n", 4)][1] + 1.0))]
    b.row(devs, dn=["vbi", "ten"], up=["vss", S, "vbr", "nre"], centre=False)
    b.row([mirror(s, k, nmos(um(2 ** k * 0.3), "0.13u", 2 ** k, f"h{s}{k}", f"b{s}{k}", f"s{s}{k}", s == "n",
                             name=f"xb{s}{k}.xnw"), 2 ** k * 0.51 + 0.3) for s in sides for k in bits],
          dn=[H], up=[S, BOT], centre=False)
    b.row([mirror(s, k, nmos(um(2 ** k * 0.3), "0.13u", 2 ** k, f"hb{s}{k}", "vdump", f"s{s}{k}", s == "n",
                             name=f"xb{s}{k}.xnd"), 2 ** k * 0.51 + 0.3) for s in sides for k in bits],
          dn=[HB], up=[S, "vdump"], centre=False)

    # ---- AND3 gates in the slices, control inverters in the middle ----
    def gate(s, k, mos):
        t = f"{s}{k}"
        a, c = f"code{k}", "pol" if s == "n" else "pol_b"
        y, h, hb = f"y{t}", f"h{t}", f"hb{t}"
        if mos is nmos:
            devs = [nmos("1.5u", "0.13u", 1, a, y, f"n1{t}", s == "n", name=f"xg{t}.xna"),
                    nmos("1.5u", "0.13u", 1, c, f"n1{t}", f"n2{t}", s == "n", name=f"xg{t}.xnb"),
                    nmos("1.5u", "0.13u", 1, "fire", f"n2{t}", "vss", s == "n", name=f"xg{t}.xnc"),
                    nmos("1u", "0.13u", 1, y, h, "vss", s == "n", name=f"xg{t}.xin"),
                    nmos("1u", "0.13u", 1, h, hb, "vss", s == "n", name=f"xg{t}.xjn")]
        else:
            devs = [pmos("1u", "0.13u", 1, a, y, "vdd", s == "n", name=f"xg{t}.xpa"),
                    pmos("1u", "0.13u", 1, c, y, "vdd", s == "n", name=f"xg{t}.xpb"),
                    pmos("1u", "0.13u", 1, "fire", y, "vdd", s == "n", name=f"xg{t}.xpc"),
                    pmos("2u", "0.13u", 1, y, h, "vdd", s == "n", name=f"xg{t}.xip"),
                    pmos("2u", "0.13u", 1, h, hb, "vdd", s == "n", name=f"xg{t}.xjp")]
        if s == "n":
            devs.reverse()
        x0 = at(s, k, gate_w)
        return [(fn, 0.0, snap(x0 + i * pitch)) for i, fn in enumerate(devs)]

    controls = ["fire", "pol", "pol_b", "code0", "code1", "code2", "code3", "code4", "test_en", "en", "ten_b"]
    xi = -2 * pitch + 0.5 * GAP_MOS - 0.81 / 2 - pitch / 2
    logic = [g for s in sides for k in bits for g in gate(s, k, nmos)]
    logic += [(fn, 0.0, snap(xi + i * pitch)) for i, fn in enumerate([
        nmos("1u", "0.13u", 1, "test_en", "ten_b", "nte", name="xite_na"),
        nmos("1u", "0.13u", 1, "en", "nte", "vss", name="xite_nb"),
        nmos("0.5u", "0.13u", 1, "ten_b", "ten", "vss", name="xiti_n"),
        nmos("0.5u", "0.13u", 1, "pol", "pol_b", "vss", name="xipo_n")])]
    b.row(logic, dn=[Y, H] + controls, up=[Y, N1, N2, H, HB, "vss", "nte", "ten_b", "ten", "pol_b"], centre=False)
    logic = [g for s in sides for k in bits for g in gate(s, k, pmos)]
    logic += [(fn, 0.0, snap(xi + i * pitch)) for i, fn in enumerate([
        pmos("1u", "0.13u", 1, "test_en", "ten_b", "vdd", name="xite_pa"),
        pmos("1u", "0.13u", 1, "en", "ten_b", "vdd", name="xite_pb"),
        pmos("1u", "0.13u", 1, "ten_b", "ten", "vdd", name="xiti_p"),
        pmos("1u", "0.13u", 1, "pol", "pol_b", "vdd", name="xipo_p")])]
    # ntaps in the gaps between slices, at most 30 um apart
    for s in (-1, 1):
        for x in (slices[("p", 4)][0] - gap / 2, slices[("p", 2)][0] - gap / 2, -centre / 2 - gap / 2):
            logic.append((nt, 0.0, snap(s * x - 0.5)))
    r = b.row(logic, dn=[Y, H] + controls, up=[Y, H, HB, "vdd", "ten_b", "ten", "pol_b"], tap=False, centre=False)
    b.box("nwell", r["left"] - 0.4, r["bottom"] + 0.1, r["right"] + 0.4, r["top"] + 0.4)
    # one pSD over each gate's PMOS and over the inverters', closing the notches between them
    for i in range(0, 55, 5):
        pm = r["boxes"][i:min(i + 5, 54)]
        b.box("psd", pm[0].left, min(x.bottom for x in pm), pm[-1].right, max(x.top for x in pm))
    b.y = snap(b.y)

    # ---- spines ----
    for net in b.tracks:
        if net not in SUPPLIES:
            b.single[net] = -1
    extra = {"tp": [y_tp], "tn": [y_tn], "vbn": [snap(y0 + 30.0)], "vbi": [snap(y0 + 10.0)]}
    pins = ["code4", "code3", "code2", "code1", "code0", "pol", "fire", "test_en", "en"]
    for net in pins:
        extra[net] = [b.y + 0.5]
    bb = b.top.dbbox()
    half = snap(max(-bb.left, bb.right, x_vbn + 1.0) + 1.0)
    chan = {}
    for sign, nets in ((-1, ("ten", "ten_b", "vdd", "vss")), (1, ("vbi", None, "vdd", "vss"))):
        edge = sign * half
        for net in nets:
            w = b.w(net) if net else TW
            if net:
                chan.setdefault(net, []).append(snap(edge + sign * w / 2))
            edge += sign * (w + SPACE)
    xv = chan["vss"][0]

    def span(net):
        ys = [t[0] for t in b.tracks.get(net, [])] + extra.get(net, [])
        return min(ys) - 0.45, max(ys) + 0.45

    busy = [(x, ya, yb, TW) for x, ya, yb, _ in column_lines]
    for net, xs in chan.items():
        for x in xs:
            busy.append((x, -1e9, 1e9, b.w(net)))

    def claim(net, x):
        ya, yb = span(net)
        busy.append((x, ya, yb, b.w(net)))
        b.spines.setdefault(net, []).append(x)

    def free(net, lo, hi, prefer):
        ya, yb = span(net)
        w = b.w(net)
        cands = sorted((snap(lo + i * 0.05) for i in range(int((hi - lo) / 0.05) + 1)),
                       key=lambda v: abs(v - prefer))
        for x in cands:
            if all(yb2 < ya - 0.3 or ya2 > yb + 0.3 or abs(x - x2) >= (w + w2) / 2 + SPACE
                   for x2, ya2, yb2, w2 in busy):
                claim(net, x)
                return x
        raise RuntimeError(f"aitrx_inj: no room for the {net} spine in {lo:.2f}..{hi:.2f}")

    for net, xs in chan.items():
        for x in xs:
            b.spines.setdefault(net, []).append(x)
    claim("tp", x_tp)
    claim("tn", x_tn)
    claim("vbn", x_vbn)
    for s in sides:
        for k in bits:
            t = f"{s}{k}"
            g0 = at(s, k, gate_w)
            lo, hi = slices[(s, k)]
            for net in (f"h{t}", f"hb{t}", f"y{t}"):
                free(net, g0, g0 + gate_w, g0 + gate_w / 2)
            for net in (f"s{t}", f"b{t}"):
                free(net, lo + 0.2, hi - 0.2, (lo + hi) / 2)
    for net in pins + ["pol_b", "vbr", "vdump"]:
        free(net, -centre / 2 + 0.3, centre / 2 - 0.3, 0.0)

    # vbi capacitor: top plate to the vbi spine, bottom plate to the right vss spine
    b.cmim(xc, y0, 20.0, "vbi", "vss", chan["vbi"][0], -xv, snap(y0 + 10.0), snap(y0 - 1.6), snap(xc + 1.0))
    b.draw_spines(extra)

    # outp and outn: equal tracks over the switches' span, labelled at their left ends,
    # where the macro lands on them
    ends = [b.tracks[n][0] for n in ("outp", "outn")]
    left, right = min(t[1] for t in ends), max(t[2] for t in ends)
    # tp and tn tracks over the same span, so that each output sees its own the same way
    plates = [b.tracks[n][0] for n in ("tp", "tn")]
    lo, hi = min(t[1] for t in plates), max(t[2] for t in plates)
    for t in plates:
        t[1], t[2] = lo, hi
    for t, net in zip(ends, ("outp", "outn")):
        t[1], t[2] = left, right
        b.box("m2pin", t[1] - 0.45, t[0] - TW / 2, t[1] + 0.3, t[0] + TW / 2)
        b.top.shapes(b.layer("m2lbl")).insert(db.DText(net, db.DTrans(db.DVector(t[1], t[0]))))

    close(b, xv)
    return b


BLOCKS = {"aitrx_term": term, "aitrx_bias": bias, "aitrx_pa1": pa1, "aitrx_pa2": pa2, "aitrx_comp": comp, "aitrx_buf": buf,
          "aitrx_inj": inj}

if __name__ == "__main__":
    only = os.environ.get("AITRX_CELLS")
    for name, make in BLOCKS.items():
        if not only or name in only.split():
            make().write()
