# aitrx_rx: the receiver macro from the drawn blocks in build/gds, with its LEF abstract.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/aitrx_top.py
# The signal chain stands on one axis, coil pins at the bottom: term, PA1, PA2, comp, buf.
# The bias sits right of PA1, beside its tail, and the injector right of PA2, beside PA1's
# outputs. Each block's spines are carried
# on Metal3 to its edge, and everything between blocks is joined in the gaps: the p and n
# wires of the chain as mirrored Metal5 verticals, vbn and the injector's outputs on
# Metal4, and the supplies by via stacks onto TopMetal2 stubs that run to a vdd trunk on
# the left edge and a vss trunk on the right one. Every pin is on metal at the outline.
import json
import os
from collections import defaultdict

import klayout.db as db

GDS = os.environ.get("AITRX_GDS", "build/gds")
LEF = os.environ.get("AITRX_LEF", "build/lef")

L = {"m1": (8, 0), "m2": (10, 0), "m2pin": (10, 2), "m2lbl": (10, 25), "v2": (29, 0),
     "m3": (30, 0), "m3pin": (30, 2), "m3lbl": (30, 25), "v3": (49, 0),
     "m4": (50, 0), "m4pin": (50, 2), "m4lbl": (50, 25), "v4": (66, 0),
     "m5": (67, 0), "m5pin": (67, 2), "m5lbl": (67, 25), "tv1": (125, 0),
     "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0), "tm2pin": (134, 2), "tm2lbl": (134, 25),
     "bound": (189, 0)}
LEF_NAME = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5",
            "tm1": "TopMetal1", "tm2": "TopMetal2"}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
SPACE = {"m2": 0.24, "m3": 0.24, "m4": 0.24, "m5": 0.24, "tm1": 1.64, "tm2": 2.0}

GAP = 15.0       # between blocks: two supply stacks, then the signal wires
SIDE = 6.0       # main column to a side block
EDGE = 4.0       # blocks to the outline
SIG = 0.40       # Metal4 and Metal5 signal wire
TRUNK = 4.0      # TopMetal2 trunk at each side edge
STRAP = 3.0      # TopMetal2 stub from a block's supply stacks to its trunk
VIA, PITCH = 0.19, 0.41
XPAIR = 4.0      # the chain's p and n verticals at -+XPAIR
PAIRS = [["coilp", "coiln"], ["p1p", "p1n"], ["p2p", "p2n"], ["cp", "cn"]]   # the chain's nodes


def snap(v):
    return round(v / 0.005) * 0.005


class Macro:
    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.name = name
        self.blocks = {}
        self.drawn = defaultdict(list)      # layer -> [(DBox, net)] drawn at the top
        self.pins = []                      # (net, layer, DBox, edge)
        self.wires = []                     # the supplies' wiring, for the current-density bench

    def layer(self, key):
        return self.ly.layer(*L[key])

    # ---- blocks ----

    def place(self, name, x, y):
        """A block from build/gds with its axis at x and its lower edge at y. Its labels and
        pin shapes go: the top names the nets."""
        src = db.Layout()
        src.read(os.path.join(GDS, f"{name}.gds"))
        cell = src.top_cell()
        bb = cell.dbbox()
        move = db.DVector(snap(x), snap(y - bb.bottom))
        ports = defaultdict(list)
        for key in ("m2lbl", "m3lbl"):
            li = src.find_layer(*L[key])
            if li is None:
                continue
            for s in cell.shapes(li).each():
                if s.is_text():
                    ports[s.text_string].append((key[:2], s.text_dpos + move))
            cell.shapes(li).clear()
        for key in ("m2pin", "m3pin"):
            li = src.find_layer(*L[key])
            if li is not None:
                cell.shapes(li).clear()
        region = {}
        for key in METALS:
            li = src.find_layer(*L[key])
            r = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
            region[key] = r.moved(db.Vector(round(move.x * 1000), round(move.y * 1000)))
        target = self.ly.create_cell(name)
        target.copy_tree(cell)
        self.top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(move)))
        blk = {"name": name, "box": bb.moved(move), "ports": ports, "region": region, "axis": snap(x)}
        self.blocks[name] = blk
        return blk

    def port(self, blk, net, side=-1):
        """The Metal3 spine or Metal2 track that carries a port, as a DBox; side -1 the
        labelled shape, +1 its mirror image about the block's axis."""
        key, at = blk["ports"][net][0]
        if side > 0:
            at = db.DPoint(2 * blk["axis"] - at.x, at.y)
        p = db.Point(round(at.x * 1000), round(at.y * 1000))
        hit = [q for q in blk["region"][key].each() if q.inside(p)]
        if not hit:
            raise RuntimeError(f"{blk['name']}: no {key} shape of {net} at {at}")
        return key, hit[0].bbox().to_dtype(0.001)

    def extend(self, blk, net, side, to_y, over=0.5):
        """Carry a port's Metal3 spine straight on to to_y beyond the block's edge, and over
        it by over (a via stack's end enclosure)."""
        key, b = self.port(blk, net, side)
        if key != "m3":
            raise RuntimeError(f"{blk['name']}: {net} is no spine")
        x0, x1 = b.left, b.right
        y0, y1 = (b.top, to_y + over) if to_y > b.top else (to_y - over, b.bottom)
        path = db.DBox(x0, y0, x1, y1)
        self.check_block("m3", path, blk, keep=b)
        self.box("m3", x0, y0, x1, y1, net)
        return (x0 + x1) / 2, b.right - b.left

    def check_block(self, key, box, blk, keep=None):
        """box must keep the spacing to every shape of blk on key but the one it joins."""
        grow = SPACE.get(key, 0.24)
        probe = db.Region(box.enlarged(grow, grow).to_itype(0.001))
        hits = blk["region"][key].interacting(probe)
        for q in hits.each():
            qb = q.bbox().to_dtype(0.001)
            if keep is not None and qb.overlaps(keep) and qb.contains(keep.center()):
                continue
            raise RuntimeError(f"{blk['name']}: {key} at {box} meets {qb}")

    def check(self, key, box, net):
        """Against every block and every other net drawn at the top."""
        grow = SPACE.get(key, 0.24) - 0.001
        big = box.enlarged(grow, grow)
        for blk in self.blocks.values():
            if blk["box"].overlaps(big):
                probe = db.Region(big.to_itype(0.001))
                for q in blk["region"][key].interacting(probe).each():
                    raise RuntimeError(f"{net}: {key} {box} meets {blk['name']} at {q.bbox().to_dtype(0.001)}")
        for other, n in self.drawn[key]:
            if n != net and other.overlaps(big):
                raise RuntimeError(f"{net}: {key} {box} meets {n} at {other}")

    # ---- drawing ----

    def box(self, key, x0, y0, x1, y1, net=None):
        b = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.layer(key)).insert(b)
        if key in METALS:
            self.drawn[key].append((b, net))
        return b

    def wire(self, key, x0, y0, x1, y1, net, width=SIG, check=True):
        """A straight wire between two points, its ends covered by half its width."""
        h = width / 2
        b = db.DBox(snap(min(x0, x1) - h), snap(min(y0, y1) - h), snap(max(x0, x1) + h), snap(max(y0, y1) + h))
        if check:
            self.check(key, b, net)
        return self.box(key, b.left, b.bottom, b.right, b.top, net)

    def vias(self, key, x, y, nx, ny, size=VIA, pitch=PITCH):
        for i in range(nx):
            for j in range(ny):
                cx, cy = x + (i - (nx - 1) / 2) * pitch, y + (j - (ny - 1) / 2) * pitch
                self.box(key, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def pad(self, key, x, y, w, h, net, check=True):
        b = db.DBox(snap(x - w / 2), snap(y - h / 2), snap(x + w / 2), snap(y + h / 2))
        if check:
            self.check(key, b, net)
        self.box(key, b.left, b.bottom, b.right, b.top, net)

    def up(self, x, y, lo, hi, net, check=True):
        """A signal's via stack from lo to hi (m2 .. m5), one via a level."""
        order = ["m2", "m3", "m4", "m5"]
        cut = {"m2": "v2", "m3": "v3", "m4": "v4"}
        for k in order[order.index(lo):order.index(hi)]:
            self.vias(cut[k], x, y, 1, 1)
        for k in order[order.index(lo):order.index(hi) + 1]:
            self.pad(k, x, y, 0.30 if k == "m2" else 0.40, 0.48 if k == "m2" else 0.40,
                     net, check and k != lo)

    def supply(self, blk, net):
        """The devices whose current a block's supply spine carries, from its wires file,
        each named with its block."""
        with open(os.path.join(GDS, f"{blk['name']}.wires.json")) as f:
            wires = json.load(f)["wires"]
        spine = next(w for w in wires if w["net"] == net and w["layer"] == "Metal3")
        return [[blk["name"], inst, share] for inst, share in spine["loads"]]

    def record(self, net, layer, width, via, vias, loads, at):
        self.wires.append({"net": net, "layer": layer, "width": width, "via": via, "vias": vias,
                           "loads": loads, "at": [round(at[0], 3), round(at[1], 3)]})

    def supply_stack(self, x, y, net, loads):
        """Metal3 spine (0.8 um) to TopMetal2: 2 x 2 Via3 and Via4, two TopVia1, one TopVia2."""
        for via, n in (("Via3", 4), ("Via4", 4), ("TopVia1", 2), ("TopVia2", 1)):
            self.record(net, None, None, via, n, loads, (x, y))
        self.vias("v3", x, y, 2, 2)
        self.pad("m4", x, y, 1.0, 1.0, net)
        self.vias("v4", x, y, 2, 2)
        self.pad("m5", x, y, 1.6, 0.8, net)
        self.vias("tv1", x, y, 2, 1, 0.42, 0.84)
        self.pad("tm1", x, y, 2.2, 2.0, net)
        self.vias("tv2", x, y, 1, 1, 0.9)

    def pin(self, net, key, box, edge):
        """A pin shape and its label on key, at the outline's edge."""
        self.box(key + "pin", box.left, box.bottom, box.right, box.top)
        c = box.center()
        self.top.shapes(self.layer(key + "lbl")).insert(db.DText(net, db.DTrans(db.DVector(c.x, c.y))))
        self.pins.append((net, key, box, edge))

    def label(self, net, key, x, y):
        """A net's name on its wire, with no pin: the probes of a bench under a layout fault."""
        self.top.shapes(self.layer(key + "lbl")).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    # ---- output ----

    def write(self, outline):
        """The macro moved so that its outline's lower left corner is the origin, as the
        LEF abstract has it."""
        shift = db.DVector(-outline.left, -outline.bottom)
        self.top.transform(db.DTrans(shift))
        self.pins = [(n, k, b.moved(shift), e) for n, k, b, e in self.pins]
        for w in self.wires:
            w["at"] = [round(w["at"][0] + shift.x, 3), round(w["at"][1] + shift.y, 3)]
        outline = outline.moved(shift)
        self.outline = outline
        self.box("bound", outline.left, outline.bottom, outline.right, outline.top)
        os.makedirs(GDS, exist_ok=True)
        self.ly.write(os.path.join(GDS, f"{self.name}.gds"))
        area = outline.width() * outline.height()
        print(f"{self.name}: {outline.width():.2f} x {outline.height():.2f} um, {area:.0f} um2")
        self.write_lef()
        with open(os.path.join(GDS, f"{self.name}.wires.json"), "w") as f:
            json.dump({"cell": self.name, "pairs": PAIRS, "wires": self.wires}, f, indent=0)

    def write_lef(self):
        """Size, pins on their metal, and obstructions: on each metal, the outline less the
        pins, so that every shape of the macro lies under a PIN or OBS."""
        o = self.outline
        lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
                 f"MACRO {self.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
                 f"  FOREIGN {self.name} 0 0 ;",
                 f"  SIZE {o.width():.3f} BY {o.height():.3f} ;", "  SYMMETRY X Y ;"]
        use = {"vdd": "POWER", "vss": "GROUND"}
        direction = {"rxd": "OUTPUT", "coilp": "INOUT", "coiln": "INOUT", "vdd": "INOUT", "vss": "INOUT"}
        for net in dict.fromkeys(p[0] for p in self.pins):
            lines += [f"  PIN {net}", f"    DIRECTION {direction.get(net, 'INPUT')} ;",
                      f"    USE {use.get(net, 'ANALOG' if net.startswith('coil') else 'SIGNAL')} ;",
                      "    PORT"]
            for n, key, b, _ in self.pins:
                if n == net:
                    lines.append(f"      LAYER {LEF_NAME[key]} ;")
                    lines.append(f"        RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;")
            lines += ["    END", f"  END {net}"]
        lines.append("  OBS")
        full = db.Region(o.to_itype(0.001))
        for key in METALS:
            keep = db.Region()
            for n, k, b, _ in self.pins:
                if k == key:
                    keep.insert(b.to_itype(0.001))
            lines.append(f"    LAYER {LEF_NAME[key]} ;")
            for poly in (full - keep).each():
                for r in db.Region(poly).decompose_convex().each() if not poly.is_box() else [poly]:
                    bb = r.bbox().to_dtype(0.001)
                    lines.append(f"      RECT {bb.left:.3f} {bb.bottom:.3f} {bb.right:.3f} {bb.top:.3f} ;")
        lines += ["  END", f"END {self.name}", "", "END LIBRARY", ""]
        os.makedirs(LEF, exist_ok=True)
        with open(os.path.join(LEF, f"{self.name}.lef"), "w") as f:
            f.write("\n".join(lines))


def pair(m, lower, upper, nets, x, near, width=SIG):
    """Mirrored Metal5 verticals (each block's boost cap wires cross its lower edge on
    Metal4) from lower's output tracks (p, n) to upper's input tracks (p, n): the p wire
    at -x and the n wire at +x about the axis, 2x apart to keep their coupling low, both
    spanning the same height. Each turns in to +-near at upper's track, which is narrower,
    and a via stack lands each end."""
    (lp, ln), (up, un), (np_, nn) = nets
    ends = []
    for (blk, port), xs, reach in (((lower, lp), -x, -x), ((lower, ln), x, x),
                                   ((upper, up), -x, -near), ((upper, un), x, near)):
        key, b = m.port(blk, port)
        if not b.left + 0.2 <= reach <= b.right - 0.2:
            raise RuntimeError(f"{blk['name']}: {port} does not reach x = {reach}")
        ends.append((xs, reach, b.center().y, key, np_ if xs < 0 else nn))
    y0 = min(e[2] for e in ends)
    y1 = max(e[2] for e in ends)
    for xs, net in ((-x, np_), (x, nn)):
        m.wire("m5", xs, y0, xs, y1, net, width)
        m.label(net, "m5", xs, (y0 + y1) / 2)
    for xs, reach, y, key, net in ends:
        if reach != xs:
            m.wire("m5", xs, y, reach, y, net, width)
        m.up(reach, y, key, "m5", net)
    return y0, y1


def extent(name):
    src = db.Layout()
    src.read(os.path.join(GDS, f"{name}.gds"))
    return src.top_cell().dbbox()


def receiver():
    m = Macro("aitrx_rx")
    y = EDGE + 6.0          # room for the coil wires' vcm crossing below the termination
    chain = {}
    for name in ("aitrx_term", "aitrx_pa1", "aitrx_pa2", "aitrx_comp", "aitrx_buf"):
        chain[name] = m.place(name, 0.0, y)
        y = chain[name]["box"].top + GAP
    term, pa1, pa2, comp, buf = chain.values()

    # on the right: the bias beside PA1 (its upper edge at PA1's, so that their supply
    # stacks share the gap's slots), the injector beside PA2 above it
    size = extent("aitrx_bias")
    bias = m.place("aitrx_bias", snap(pa1["box"].right + SIDE - size.left),
                   pa1["box"].top - size.height())
    inj = m.place("aitrx_inj", snap(pa2["box"].right + SIDE - extent("aitrx_inj").left),
                  pa2["box"].bottom)

    # ---- the chain's p and n wires ----
    # coil: pins at the bottom edge, up through the termination's tracks to PA1's inputs
    _, cp = m.port(term, "coilp")
    xc = -cp.center().x
    top_y = m.port(pa1, "inp")[1].center().y
    for xs, net, port in ((-xc, "coilp", "coilp"), (xc, "coiln", "coiln")):
        m.wire("m5", xs, 0.5, xs, top_y, net, 1.0)
        m.up(xs, m.port(term, port)[1].center().y, "m2", "m5", net)
        m.pin(net, "m5", db.DBox(xs - 0.5, 0.0, xs + 0.5, 1.0), "bottom")
    m.up(-xc, top_y, "m2", "m5", "coilp")
    m.up(xc, m.port(pa1, "inn")[1].center().y, "m2", "m5", "coiln")
    pair(m, pa1, pa2, (("outp", "outn"), ("inp", "inn"), ("p1p", "p1n")), XPAIR, 1.0)
    pair(m, pa2, comp, (("outp", "outn"), ("inp", "inn"), ("p2p", "p2n")), XPAIR, 1.0)

    # comparator outputs: spines up into the gap, a jog, then up to the buffer's inputs
    gy = comp["box"].top + 12.0
    for side, net, bport in ((-1, "cn", "inn"), (1, "cp", "inp")):
        port = "outn" if side < 0 else "outp"
        x, _ = m.extend(comp, port, -1, gy)
        _, tb = m.port(buf, bport)
        xb = side * 1.6
        m.vias("v3", x, gy, 2, 2)
        m.pad("m4", x, gy, 1.0, 1.0, net)
        m.wire("m4", x, gy, xb, gy, net)
        m.label(net, "m4", (x + xb) / 2, gy)
        ty = tb.center().y
        m.wire("m4", xb, gy, xb, ty, net)
        m.up(xb, ty, "m2", "m4", net)

    # ---- vbn: on Metal3 across the PA1/PA2 gap from PA2's right spine past the bias to the
    # injector; PA1's and PA2's left spines on Metal4 to a vertical beside PA2 that feeds
    # the comparator ----
    yv = pa1["box"].top + 11.0
    xs = {}
    for side in (-1, 1):
        xs[side] = [m.extend(pa1, "vbn", side, yv)[0], m.extend(pa2, "vbn", side, yv)[0]]
    xt = snap(pa2["box"].left - 2.5)
    yc = pa2["box"].top + 11.0
    xcmp = m.extend(comp, "vbn", -1, yc)[0]
    m.wire("m4", xt, yv, max(xs[-1]), yv, "vbn")
    m.wire("m4", xt, yv, xt, yc, "vbn")
    m.label("vbn", "m4", xt, (yv + yc) / 2)
    m.wire("m4", xt, yc, xcmp, yc, "vbn")
    for x, y in [(xcmp, yc)] + [(x, yv) for x in xs[-1]]:
        m.vias("v3", x, y, 1, 1)
        m.pad("m4", x, y, 0.40, 0.40, "vbn", check=False)
    xi = m.extend(inj, "vbn", -1, yv)[0]
    m.extend(bias, "vbn", -1, yv)
    m.wire("m3", min(xs[1]), yv, xi, yv, "vbn")

    # ---- the injector's outputs: its tracks at its left edge, down beside PA2 into the
    # gap, then across to PA1's outputs. The p wire comes down on Metal5 and the n wire on
    # Metal4, 3 um apart, and they cross the gap 8 um apart; the n wire's run across starts
    # under p1p's vertical, so that the two are equally long ----
    gap = pa1["box"].top
    for net, port, key, xd, yg in (("p1p", "outp", "m5", pa2["box"].right + 2.0, gap + 13.5),
                                   ("p1n", "outn", "m4", pa2["box"].right + 5.0, gap + 5.2)):
        _, tb = m.port(inj, port)
        xa, ya = snap(tb.left + 0.65), tb.center().y
        x = -XPAIR if net == "p1p" else XPAIR
        m.up(xa, ya, "m2", "m4", net)
        m.wire("m4", xd, ya, xa, ya, net)
        m.wire(key, xd, yg, xd, ya, net)
        m.wire("m4", -XPAIR, yg, xd, yg, net)
        m.vias("v4", x, yg, 1, 1)
        m.pad("m5", x, yg, 0.40, 0.40, net, check=False)
        if key == "m5":
            for y in (yg, ya):
                m.vias("v4", xd, y, 1, 1)

    # ---- vcm: the bias's spine down beside the termination, then along its vcm track ----
    _, tv = m.port(term, "vcm")
    yt = tv.center().y
    xv = m.extend(bias, "vcm", -1, yt)[0]
    m.vias("v3", xv, yt, 1, 1)
    m.wire("m4", xv, yt, 0.0, yt, "vcm")
    m.label("vcm", "m4", (xv - 5.0), yt)
    m.up(0.0, yt, "m2", "m4", "vcm")
    # the mirror image of its crossing of coiln, over coilp
    m.wire("m4", 0.0, yt, -xc - 1.5, yt, "vcm")

    # ---- supplies: every spine up past its block's upper edge, onto TopMetal2 ----
    # (each side's stack is judged as if it carried its block's whole current)
    straps = []         # (net, y, x_left, x_right, loads)
    for blk in list(chain.values()) + [bias, inj]:
        top = blk["box"].top
        for net, dy in (("vss", 2.5), ("vdd", 8.0)):
            if net not in blk["ports"]:
                continue
            ys = snap(top + dy)
            loads = m.supply(blk, net)
            at = [m.extend(blk, net, side, ys)[0] for side in (-1, 1)]
            for x in at:
                m.record(net, "Metal3", 0.8, None, 0, loads, (x, ys))
                m.supply_stack(x, ys, net, loads)
            straps.append((net, ys, min(at) - 1.1, max(at) + 1.1, loads))

    # ---- en: a Metal5 bus along the top from the buffer's spine to the injector's, and
    # down the left side to the termination's gap, then across under the bias ----
    boxes = [b["box"] for b in m.blocks.values()]
    x0 = snap(min(b.left for b in boxes) - EDGE - TRUNK)
    x1 = snap(max(b.right for b in boxes) + EDGE + TRUNK)
    y_en = snap(buf["box"].top + 11.5)
    y_top = snap(buf["box"].top + 14.0)
    x_left = snap(x0 + TRUNK + 1.5)
    y_low = snap(term["box"].top + 11.0)
    x_en = m.extend(buf, "en", -1, y_top, 0.0)[0]
    x_rxd = m.extend(buf, "out", -1, y_top, 0.0)[0]
    x_ien = m.extend(inj, "en", -1, y_en)[0]
    x_ben = m.extend(bias, "en", -1, y_low)[0]
    for x in (x_en, x_ien):
        m.up(x, y_en, "m3", "m5", "en", check=False)
    m.wire("m5", x_left, y_en, x_ien, y_en, "en")
    m.vias("v4", x_left, y_en, 1, 1)
    m.wire("m4", x_left, y_low, x_left, y_en, "en")
    m.wire("m4", x_left, y_low, x_ben, y_low, "en")
    m.vias("v3", x_ben, y_low, 1, 1)
    top_pins = [("en", x_en), ("rxd", x_rxd)]
    for port in ("code4", "code3", "code2", "code1", "code0", "pol", "fire", "test_en"):
        net = port if port == "test_en" else f"inj_{port}"
        top_pins.append((net, m.extend(inj, port, -1, y_top, 0.0)[0]))
    # ibias at the bottom edge, straight down from the bias
    x_ib = m.extend(bias, "ibias", 1, 0.0, 0.0)[0]

    # ---- outline, trunks, pins ----
    outline = db.DBox(x0, 0.0, x1, y_top)
    m.box("tm2", x0, 0.0, x0 + TRUNK, y_top, "vdd")
    m.box("tm2", x1 - TRUNK, 0.0, x1, y_top, "vss")
    for net, ys, xa, xb, loads in straps:
        if net == "vdd":
            m.wire("tm2", x0 + TRUNK / 2, ys, xb, ys, net, STRAP)
        else:
            m.wire("tm2", xa, ys, x1 - TRUNK / 2, ys, net, STRAP)
        m.record(net, "TopMetal2", STRAP, None, 0, loads, (xa, ys))
    for net, x in (("vdd", x0 + TRUNK / 2), ("vss", x1 - TRUNK / 2)):
        every = [load for s in straps if s[0] == net for load in s[4]]
        m.record(net, "TopMetal2", TRUNK, None, 0, every, (x, 0.0))
    m.pin("vdd", "tm2", db.DBox(x0, 0.0, x0 + TRUNK, y_top), "left")
    m.pin("vss", "tm2", db.DBox(x1 - TRUNK, 0.0, x1, y_top), "right")
    for net, x in top_pins:
        m.pin(net, "m3", db.DBox(x - 0.19, y_top - 1.0, x + 0.19, y_top), "top")
    m.pin("ibias", "m3", db.DBox(x_ib - 0.19, 0.0, x_ib + 0.19, 1.0), "bottom")
    return m, outline


if __name__ == "__main__":
    macro, outline = receiver()
    macro.write(outline)
