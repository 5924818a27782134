# The few drawing primitives the cell scripts share: placed PCells, rectangles, vias, labels, tie rings, wires by net.
import pya

# Layer (number, datatype) from the kit's sg13g2.lyp.
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}
WIRE = 0.30   # strap and track width: holds a 0.19 via with 0.05 on every side, below the 0.39 of wide metal
PAD = 0.39    # via landing pad: 0.39 x 0.39 clears the minimum areas of Metal1 (0.09) and Metal2-5 (0.144)


def layer(ly, name, purpose=0):
    """Index of the kit layer `name` (purpose 0 drawing, 2 pin)."""
    num, _ = LAYERS[name]
    return ly.layer(num, purpose)


def rect(cell, name, x1, y1, x2, y2, purpose=0):
    """A rectangle on layer `name`, corners in um."""
    cell.shapes(layer(cell.layout(), name, purpose)).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(cell, name, x, y, rot=0, **params):
    """Place the SG13_dev PCell `name` with its parameters (strings, '2u') at (x, y); returns its cell."""
    pc = cell.layout().create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if pc is None:
        raise RuntimeError(f"no PCell {name}")
    cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DCplxTrans(1, rot, False, x, y)))
    return pc


def via(cell, x, y, lo="Metal1", hi="Metal2"):
    """A stack of single 0.19 um cuts at (x, y) from metal `lo` up to metal `hi`, with landing pads."""
    a, b = sorted((METALS.index(lo), METALS.index(hi)))
    for i in range(a, b + 1):
        rect(cell, METALS[i], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    for i in range(a, b):
        rect(cell, VIAS[i], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(cell, name, x1, y1, x2, y2, text):
    """A port: the pin box and its text on the pin purpose of metal `name`, over drawn metal."""
    rect(cell, name, x1, y1, x2, y2)
    rect(cell, name, x1, y1, x2, y2, purpose=2)
    cell.shapes(layer(cell.layout(), name, 2)).insert(
        pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def tie_row(cell, kind, x1, y1, x2, y2):
    """A ptap1 or ntap1 PCell filling the box, with its Metal1 drawn over the whole of it."""
    pcell(cell, kind, x1, y1, w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u")
    rect(cell, "Metal1", x1 + 0.08, y1 + 0.16, x2 - 0.08, y2 - 0.16)


def ring(cell, kind, x1, y1, x2, y2, w=1.0):
    """A closed tie ring of width w whose outer edge is the box: four tie rows, Metal1 all round."""
    tie_row(cell, kind, x1, y1, x2, y1 + w)
    tie_row(cell, kind, x1, y2 - w, x2, y2)
    # the side rows stop 0.3 short of the top and bottom ones: abutting, their contacts came 0.1 apart
    tie_row(cell, kind, x1, y1 + w + 0.3, x1 + w, y2 - w - 0.3)
    tie_row(cell, kind, x2 - w, y1 + w + 0.3, x2, y2 - w - 0.3)
    for a, b, c, d in ((x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)):
        rect(cell, "Metal1", a + 0.08, b + 0.16, c - 0.08, d - 0.16)
        if kind == "ptap1":   # close the gap in the pSD too (pSD.b, 0.31)
            rect(cell, "pSD", a - 0.03, b - 0.03, c + 0.03, d + 0.03)


def boxes(pc, name):
    """The boxes of layer `name` in the PCell variant `pc`, in its own coordinates."""
    it, out = pc.begin_shapes_rec(layer(pc.layout(), name)), []
    while not it.at_end():
        out.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return out


def mos(cell, kind, x, y, w, l, ng=1, gate="top"):
    """A sg13_lv nmos or pmos PCell with its active's lower left at (x, y), gate fingers joined by a
    poly bar beyond the active on side `gate` ('top' or 'bottom') with a contact on each finger and a
    Metal1 bar that runs on to a via point 0.7 um right of the device. Returns a dict: 'sd' the x
    centres of the source/drain strips left to right (sources at even index), 'y0' 'y1' the active's
    span, 'gx' 'gy' the gate's via point."""
    pc = pcell(cell, kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
    wf = w / ng
    sd = sorted({round(x + b.center().x, 3) for b in boxes(pc, "Metal1") if b.height() > 0.5 * wf})
    polys = sorted({(round(b.left, 3), round(b.right, 3)) for b in boxes(pc, "GatPoly")})
    # bar 0.30 tall from the fingers' 0.18 end cap; contacts 0.25 from the active (Cnt.e 0.14)
    y0, y1 = (y + wf + 0.18, y + wf + 0.48) if gate == "top" else (y - 0.48, y - 0.18)
    rect(cell, "GatPoly", x + polys[0][0], y0, x + polys[-1][1], y1)
    cy = (y0 + y1) / 2
    for a, b in polys:
        c = x + (a + b) / 2
        rect(cell, "Cont", c - 0.08, cy - 0.08, c + 0.08, cy + 0.08)
    gx = sd[-1] + 0.7
    bar = (x + (polys[0][0] + polys[0][1]) / 2 - 0.13, cy - 0.08, gx, cy + 0.08)
    rect(cell, "Metal1", *bar)
    return {"sd": sd, "y0": y, "y1": y + wf, "gx": gx, "gy": cy, "bar": bar, "x1": x + pc.dbbox().right}


class Wires:
    """Every strap, track and pad by net; check() refuses two nets closer than a layer's spacing."""

    def __init__(self, cell):
        self.cell, self.items = cell, []

    def add(self, net, name, x1, y1, x2, y2):
        """A rectangle of `net` on metal `name`."""
        box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.items.append((net, name, box))
        rect(self.cell, name, *box)

    def via(self, net, x, y, lo, hi):
        """A via stack of `net`, its pads recorded."""
        via(self.cell, x, y, lo, hi)
        a, b = sorted((METALS.index(lo), METALS.index(hi)))
        for i in range(a, b + 1):
            self.items.append((net, METALS[i], (x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)))

    def vstrap(self, net, x, ya, yb, lo="Metal1", hi="Metal3", name="Metal2"):
        """A vertical strap on `name` from a via stack at (x, ya) down to `lo` to one at (x, yb) up to `hi`."""
        self.add(net, name, x - WIRE / 2, min(ya, yb) - WIRE / 2, x + WIRE / 2, max(ya, yb) + WIRE / 2)
        self.via(net, x, ya, lo, name)
        self.via(net, x, yb, name, hi)

    def check(self):
        """Raise if two different nets come within spacing on one layer."""
        bad = []
        for i, (n1, l1, a) in enumerate(self.items):
            for n2, l2, b in self.items[i + 1:]:
                if n1 != n2 and l1 == l2:
                    s = SPACE[l1]
                    if a[0] < b[2] + s and b[0] < a[2] + s and a[1] < b[3] + s and b[1] < a[3] + s:
                        bad.append(f"{n1}/{n2} on {l1} at {a} {b}")
        if bad:
            raise RuntimeError("nets too close:\n" + "\n".join(bad[:20]))


def row(cell, wires, kind, x, y, devs, face, rail, rail_y, gap=1.2):
    """Devices left to right from x, each (w, l, ng, d, g, s) with its nets. face 'up': actives' tops
    at y, gates above (toward the channel); 'down': bottoms at y, gates below. Strips on net `rail`
    strap to the rail at rail_y on Metal3; every other terminal is returned as (net, x, y), a Metal1
    via point for channel(). Returns (ends, x after the last device)."""
    ends = []
    for w, l, ng, d, g, s in devs:
        wf = w / ng
        m = mos(cell, kind, x, y - wf if face == "up" else y, w, l, ng, "top" if face == "up" else "bottom")
        wires.add(g, "Metal1", *m["bar"])
        ends.append((g, m["gx"], m["gy"]))
        for i, sx in enumerate(m["sd"]):
            net = s if i % 2 == 0 else d
            near = m["y1"] - 0.25 if face == "up" else m["y0"] + 0.25   # the strip's end at the gate
            far = m["y0"] + 0.25 if face == "up" else m["y1"] - 0.25
            if net == rail:
                wires.vstrap(net, sx, far, rail_y)
            else:
                ends.append((net, sx, near))
        x = max(m["x1"], m["gx"] + 0.2) + gap
    return ends, x


def channel(wires, ends, order, y0, pitch, ports=(), xl=None, xr=None):
    """One Metal3 track per net of `order`, bottom up from y0; each end rises on a Metal2 strap to its
    net's track. Nets in `ports` run from xl to xr (the cell's edges). Returns {net: track y}."""
    ty = {n: y0 + i * pitch for i, n in enumerate(order)}
    for net, x, y in ends:
        wires.vstrap(net, x, y, ty[net])
    for net in order:
        xs = [x for n, x, _ in ends if n == net]
        a, b = (xl, xr) if net in ports else (min(xs) - 0.3, max(xs) + 0.3)
        wires.add(net, "Metal3", a, ty[net] - WIRE / 2, b, ty[net] + WIRE / 2)
    return ty


def rchain(cell, wires, x, ytop, l, bars, rail, rail_y, pitch=2.0):
    """rppd bars (w 1u, b 0) of length l side by side from x, top contacts at ytop. bars: (top, bottom)
    node of each bar; a node named '_x' is local and joins the neighbour bar holding it at that end by
    a Metal1 jumper; a bar with both ends on `rail` is a dummy strapped to the rail. Returns the ends
    (net, x, y) of the other top nodes, for channel()."""
    y = ytop - l - 0.43
    ends = []
    for i, (top, bot) in enumerate(bars):
        bx = x + i * pitch
        pcell(cell, "rppd", bx, y, w="1u", l=f"{l}u", b="0")
        for node, py in ((top, y + l + 0.28), (bot, y - 0.28)):
            if node.startswith("_"):
                if i + 1 < len(bars) and bars[i + 1][0 if py > y else 1] == node:
                    wires.add(node, "Metal1", bx + 0.02, py - 0.15, bx + pitch + 0.98, py + 0.15)
            elif node == rail:
                wires.via(node, bx + 0.5, py, "Metal1", "Metal2")
            else:
                ends.append((node, bx + 0.5, py))
        if top == rail:
            wires.vstrap(rail, bx + 0.5, y + l + 0.28, rail_y)
    return ends


def buffer_frame(cell, w, ty, ports, yn, yp, vss_y, vdd_y, width, N="VSS", P="VDD"):
    """The frame the three reference buffers share: a ptap ring around the NMOS row (its bottom bar
    under the VSS rail), an ntap ring and one NWell around the PMOS row, the Metal3 rails with the
    channel's supply tracks strapped to them at both edges, the rings' vias up to the rails where no
    strap lands, the signal ports labelled at the left edge; then the spacing check of every wire."""
    # rings: ptap around the NMOS, its bottom bar under the VSS rail; ntap around the PMOS in one NWell
    ring(cell, "ptap1", 1.0, 0.5, width - 1.0, yn + 2.5)
    ring(cell, "ntap1", 1.0, yp - 2.5, width - 1.0, vdd_y + 0.5)
    rect(cell, "NWell", 0.6, yp - 2.9, width - 0.6, vdd_y + 0.9)
    # rails, and the channel's VSS and VDD tracks strapped to them at both edges
    label(cell, "Metal3", 0.0, vss_y - 1.0, width, vss_y + 1.0, N)
    label(cell, "Metal3", 0.0, vdd_y - 1.0, width, vdd_y + 1.0, P)
    for x in (0.4, width - 0.4):
        w.vstrap(N, x, ty[N], vss_y, "Metal3", "Metal3")
        w.vstrap(P, x, ty[P], vdd_y, "Metal3", "Metal3")
    # the rings' rows up to the rails, wherever no strap lands (a via beside a strap makes a notch)
    for net, y in ((N, vss_y), (P, vdd_y)):
        taken = [(b[0] + b[2]) / 2 for n, lay, b in w.items if lay == "Metal2" and b[1] <= y <= b[3]]
        for x in [1.5 + 2.0 * i for i in range(int((width - 3.0) / 2.0) + 1)]:
            if all(abs(x - t) > 0.8 for t in taken):
                via(cell, x, y, "Metal1", "Metal3")
    for net in ports:
        label(cell, "Metal3", 0.0, ty[net] - WIRE / 2, 1.0, ty[net] + WIRE / 2, net)
    w.check()
