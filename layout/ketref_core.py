# The drawn leaves and ketref_core placing them: klayout -zz -r layout/ketref_core.py [-rd cells=A,B] [-rd out=DIR] [-rd png=FILE]
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import METALS, PAD, Wires, label, layer, rect, via  # noqa: E402

LEAVES = ["ketref_ladder", "ketref_bufl", "ketref_bufm", "ketref_bufh"]
# core ports: each buffer's signal ports take its reference's letter (spice/ketref_core.spice)
SUFFIX = {"ketref_bufh": "_H", "ketref_bufm": "_M", "ketref_bufl": "_L"}
BUF_PORTS = ["INP", "INN", "OUT", "IB"]
LADDER_PORTS = ["TOP", "T06", "MID", "T02", "BOT"]

GAP = 6.0        # between two leaves side by side: each keeps its wells and rings >= 0.6 um inside its
#                  box, so 6 um leaves NWell, pSD and the Metal3 port ends far apart
ROW_GAP = 12.0   # between the rows: holds the VSS strap across (SW) with 2 um to each row
SW = 8.0         # supply strap width: 240 uA in the spine of ~107 um is 13 sq of Metal4, ~0.3 mV, which a
#                  buffer's >= 54 dB supply rejection leaves at ~1 uV on its output; under 10 um, so only
#                  the 0.24 um wide-metal space applies (Mn.e), kept >= 1 um everywhere
VDD_W = 8.0      # the Metal5 strap on the top row's VDD rails: reaches 8 um down over the leaves' tops
BOT_CLEAR = 2.0  # BOT's lead to the VSS pin at the core's edge: room for the tie outside, 2 um
I_FOOT = 16e-6   # the ladder's current at 0.8 V (4 x 12.5 kOhm)
I_BUF = 80e-6    # each buffer's supply current (plan)
FOOT_MAX_UV = 20.0   # DR15: the foot's drop at 16 uA
KIT_EXT = "libs.tech/magic/ihp-sg13g2-extract.tech"


def snap(v):
    """v on the 10 nm grid (the kit's drawing grid is 5 nm; via arrays centred on 10 nm stay on it)."""
    return round(v * 100.0) / 100.0


def write(ly, cell, path):
    opt = pya.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.clear_cells()
    opt.add_cell(cell.cell_index())
    ly.write(path, opt)
    print(f"wrote {path}")


def kit_resistance():
    """Sheet resistance (Ohm/sq) of Metal1..Metal5 and resistance per cut (Ohm) of Via1..Via4 from the
    kit's extraction rules (Magic's ihp-sg13g2-extract.tech, in mOhm): the typical set (the first
    `variants` block; the same values as the kit's parasitics/itf/sg13g2_typ.itf) and the high-end
    corner (hrhc)."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", KIT_EXT)
    sets, cur = {}, None
    for line in open(path, encoding="utf-8"):
        m = re.match(r"\s*variants\s+(.*)", line)
        if m:
            cur = "typ" if m.group(1).startswith("(),(lvs)") else ("high" if "hrhc" in m.group(1) else None)
            continue
        if cur is None:
            continue
        m = re.match(r"\s*resist\s+\(allm(\d)\)/metal\d\s+(\d+)", line)
        if m and int(m.group(1)) <= 5:
            sets.setdefault(cur, {})[f"Metal{m.group(1)}"] = int(m.group(2)) / 1000.0
        m = re.match(r"\s*contact\s+via(\d)\s+(\d+)", line)
        if m and int(m.group(1)) <= 4:
            sets.setdefault(cur, {})[f"Via{m.group(1)}"] = int(m.group(2)) / 1000.0
    need = METALS + ["Via1", "Via2", "Via3", "Via4"]
    for k in ("typ", "high"):
        if any(n not in sets.get(k, {}) for n in need):
            raise RuntimeError(f"{path}: no {k} resistance for every metal and via")
    return path, sets


def pins(cell):
    """A leaf's ports from its own pin labels: {text: [(metal, DBox)]} in the leaf's coordinates."""
    out = {}
    for name in METALS:
        shapes = cell.shapes(layer(cell.layout(), name, 2))
        boxes = [s.dbox for s in shapes.each() if s.is_box()]
        for s in shapes.each():
            if s.is_text():
                p = pya.DPoint(s.dtext.x, s.dtext.y)
                hit = [b for b in boxes if b.contains(p)]
                if not hit:
                    raise RuntimeError(f"{cell.name}: label {s.dtext.string} on {name} has no pin box")
                out.setdefault(s.dtext.string, []).append((name, hit[0]))
    return out


class Placed:
    """A leaf placed in the core: its box and its pins in the core's coordinates."""

    def __init__(self, core, leaf, trans):
        core.insert(pya.DCellInstArray(leaf.cell_index(), trans))
        self.name, self.cell, self.trans = leaf.name, leaf, trans
        self.box = leaf.dbbox().transformed(trans)
        self.pins = {n: [(m, b.transformed(trans)) for m, b in v] for n, v in pins(leaf).items()}

    def pin(self, name):
        v = self.pins.get(name)
        if not v or len(v) != 1:
            raise RuntimeError(f"{self.name}: expected one pin {name}, found {len(v or [])}")
        return v[0]

    def rail(self, name):
        """The supply rail `name`: the leaf's widest pin box of that name."""
        return max((b for _, b in self.pins[name]), key=lambda b: b.width())


def via_array(cell, box, lo, hi, margin=0.3):
    """The kit's via_stack PCell from metal lo to hi, as many cuts as fit inside box (less margin)."""
    pitch, cut = 0.41, 0.19          # Via3/Via4: 0.19 um cuts 0.22 um apart
    nx = max(1, int((box.width() - 2 * margin - cut) / pitch) + 1)
    ny = max(1, int((box.height() - 2 * margin - cut) / pitch) + 1)
    pc = cell.layout().create_cell("via_stack", "SG13_dev",
                                   {"b_layer": lo, "t_layer": hi, "vn_columns": nx, "vn_rows": ny})
    if pc is None:
        raise RuntimeError("no PCell via_stack")
    c = pya.DPoint(snap(box.center().x), snap(box.center().y))
    cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(c.x, c.y)))
    bb = pc.dbbox().moved(c.x, c.y)
    if not box.contains(bb.p1) or not box.contains(bb.p2):
        raise RuntimeError(f"via array {nx} x {ny} does not fit {box}")
    return nx * ny


def flat_boxes(cell, name, region=None):
    """Boxes of layer `name` in cell and its subcells (cell's coordinates), optionally touching region."""
    ly = cell.layout()
    it = (cell.begin_shapes_rec(layer(ly, name)) if region is None
          else cell.begin_shapes_rec_touching(layer(ly, name), region.to_itype(ly.dbu)))
    out = []
    while not it.at_end():
        out.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return out


def foot_lead(ladder):
    """The ladder's own BOT lead, measured in its shapes: from the BOT pin box, the Metal3 lead that
    holds it, the Metal1 pad under the lead's far end that the bar's end stripe sits on, and the Via1
    and Via2 cuts inside that pad. Returns [(layer, squares or cuts)]."""
    (metal, pin_box), = pins(ladder)["BOT"]
    top = ladder.shapes(layer(ladder.layout(), metal))
    lead = max((s.dbox for s in top.each() if s.is_box() and s.dbox.contains(pin_box.center())),
               key=lambda b: b.height())
    end = pya.DBox(lead.left, lead.top - 1.0, lead.right, lead.top)        # the stack under its end
    first = flat_boxes(ladder, "Via1", end)
    if not first:
        raise RuntimeError("ketref_ladder: no via stack at the top of the BOT lead")
    c = first[0].center()
    pad = max((s.dbox for s in ladder.shapes(layer(ladder.layout(), "Metal1")).each()
               if s.is_box() and s.dbox.contains(c)), key=lambda b: b.area())
    v1 = [b for b in flat_boxes(ladder, "Via1", pad) if pad.contains(b.center())]
    v2 = [b for b in flat_boxes(ladder, "Via2", pad & lead) if (pad & lead).contains(b.center())]
    if not v2:
        raise RuntimeError("ketref_ladder: no Via2 in the BOT lead's pad")
    return [("Metal1", pad.height() / pad.width()), ("Via1", len(v1)), ("Via2", len(v2)),
            ("Metal3", lead.height() / lead.width())]


def clear_of_leaves(leaves, strap, name):
    """Refuse a supply strap on `name` that meets that metal inside a leaf."""
    for p in leaves:
        if flat_boxes(p.cell, name, strap.transformed(p.trans.inverted())):
            raise RuntimeError(f"{p.name} has {name} under the supply strap {strap}")


def core(ly, drawn):
    """ketref_core: place the leaves, strap the supplies, label every port. Returns the cell."""
    top = ly.create_cell("ketref_core")
    w = Wires(top)
    bufh, bufm, bufl, lad = (drawn.get(n) for n in ("ketref_bufh", "ketref_bufm", "ketref_bufl",
                                                    "ketref_ladder"))
    if bufh is None or bufm is None or bufl is None or lad is None:
        raise RuntimeError("the core needs bufh, bufm, bufl and the ladder")
    left = [bufm, bufh]
    x_mid = max(c.dbbox().width() for c in left)          # the left column's right edge
    xr = x_mid + GAP                                       # the right column's left edge
    row2 = max(bufm.dbbox().height(), lad.dbbox().height()) + ROW_GAP

    def vdd_c(c):
        return max((b for _, b in pins(c)["VDD"]), key=lambda b: b.width()).center().y

    # bottom row: bufm right-aligned in the left column, the ladder left-aligned in the right one, both
    # on the core's bottom edge; top row: bufh and bufl on one VDD line, bufl mirrored so that its ports
    # face the core's right edge.
    y_vdd = row2 + max(vdd_c(c) for c in (bufh, bufl))
    P = {"ketref_bufm": Placed(top, bufm, pya.DTrans(x_mid - bufm.dbbox().width(), 0.0)),
         "ketref_ladder": Placed(top, lad, pya.DTrans(xr, 0.0)),
         "ketref_bufl": Placed(top, bufl, pya.DTrans(pya.DTrans.M90, xr + bufl.dbbox().width(),
                                                     y_vdd - vdd_c(bufl))),
         "ketref_bufh": Placed(top, bufh, pya.DTrans(x_mid - bufh.dbbox().width(), y_vdd - vdd_c(bufh)))}
    m, lp, lb = P["ketref_bufm"], P["ketref_ladder"], P["ketref_bufl"]
    h = P["ketref_bufh"]
    leaves = list(P.values())
    x0 = min(p.box.left for p in leaves)
    x1 = max(p.box.right for p in leaves)

    # --- VSS on Metal4
    # the spine: from the core's bottom edge beside BOT's lead up to bufl's VSS rail; its foot is the pin
    _, bot = lp.pin("BOT")
    xs = bot.right + BOT_CLEAR
    rl = lb.rail("VSS")
    spine = pya.DBox(xs, 0.0, xs + SW, rl.top)
    if spine.right > lp.box.right or spine.left < lb.box.left or spine.right > lb.box.right:
        raise RuntimeError("the VSS spine falls outside the ladder or bufl")
    w.add("VSS", "Metal4", spine.left, spine.bottom, spine.right, spine.top)
    via_array(top, pya.DBox(spine.left, rl.bottom, spine.right, rl.top), "Metal3", "Metal4")
    label(top, "Metal4", spine.left, 0.0, spine.right, SW, "VSS")
    # the ladder's body and ring: a stub from the spine to the ladder's VSS lead nearest it (the ring
    # joins the other; no DC current flows there)
    taps = [b for _, b in lp.pins["VSS"]]
    tap = min(taps, key=lambda b: abs(b.center().x - spine.center().x))
    tx = tap.center().x
    w.add("VSS", "Metal4", min(spine.right, tx - PAD / 2), tap.bottom, max(spine.left, tx + PAD / 2), tap.top)
    via(top, tap.center().x, tap.center().y, "Metal3", "Metal4")
    # across the row gap, from the left column's strap to the spine
    y_gap = row2 - ROW_GAP / 2
    common = (max(p.box.left for p in left_placed(P)), min(p.box.right for p in left_placed(P)))
    xl = snap(common[0] + 0.75 * (common[1] - common[0]) - SW / 2)
    w.add("VSS", "Metal4", xl, y_gap - SW / 2, spine.right, y_gap + SW / 2)
    # up the left column: bufm's VSS rail to the row gap, and on to bufh's VSS rail
    rm = m.rail("VSS")
    y_top = h.rail("VSS").top
    w.add("VSS", "Metal4", xl, rm.bottom, xl + SW, y_top)
    via_array(top, pya.DBox(xl, rm.bottom, xl + SW, rm.top), "Metal3", "Metal4")
    rh = h.rail("VSS")
    via_array(top, pya.DBox(xl, rh.bottom, xl + SW, rh.top), "Metal3", "Metal4")

    # --- VDD on Metal5
    # on the top row's VDD rails (one line), from the left column's strap to bufl's far end, with a via
    # stack every ~20 um along each rail
    top_row = [h, lb]
    y_hi = max(p.rail("VDD").top for p in top_row)
    vdd = pya.DBox(x0, y_hi - VDD_W, x1, y_hi)
    w.add("VDD", "Metal5", vdd.left, vdd.bottom, vdd.right, vdd.top)
    for p in top_row:
        r = p.rail("VDD")
        n = max(1, int(r.width() // 20.0))
        for k in range(n):
            a = r.left + k * r.width() / n
            via_array(top, pya.DBox(a + 4.0, r.bottom, a + 4.0 + SW, r.top), "Metal3", "Metal5")
    x_pin = snap((x_mid + xr) / 2)                              # over the gap between bufh and bufl
    label(top, "Metal5", x_pin - SW / 2, y_hi - SW, x_pin + SW / 2, y_hi, "VDD")
    # up the left column from bufm's VDD rail to that strap
    xv = snap(common[0] + 0.25 * (common[1] - common[0]) - SW / 2)
    rv = m.rail("VDD")
    w.add("VDD", "Metal5", xv, rv.bottom, xv + SW, vdd.top)
    via_array(top, pya.DBox(xv, rv.bottom, xv + SW, rv.top), "Metal3", "Metal5")

    # the straps cross the leaves on Metal4 and Metal5 only, which no leaf uses there
    for net, name, b in list(w.items):
        if name in ("Metal4", "Metal5"):
            clear_of_leaves(leaves, pya.DBox(*b), name)
    w.check()

    # --- ports: each buffer's on a Metal3 strap from its pin to the core's nearer side edge, the
    # ladder's over its own leads on the bottom edge (the ladder sits on it)
    for name, sfx in SUFFIX.items():
        p = P[name]
        for port in BUF_PORTS:
            metal, b = p.pin(port)
            if b.center().x < p.box.center().x:
                a, c = x0, b.right
            else:
                a, c = b.left, x1
            rect(top, metal, a, b.bottom, c, b.top)
            e = (a, a + 1.0) if a == x0 else (c - 1.0, c)
            label(top, metal, e[0], b.bottom, e[1], b.top, port + sfx)
    for port in LADDER_PORTS:
        metal, b = lp.pin(port)
        if b.bottom > 1e-6:
            raise RuntimeError(f"ketref_ladder's {port} is not on the core's bottom edge")
        label(top, metal, b.left, b.bottom, b.right, b.top, port)

    bb = top.dbbox()
    print(f"ketref_core: {bb.width():.2f} x {bb.height():.2f} um ({bb.width() * bb.height() / 1e6:.4f} mm2); "
          + ", ".join(f"{p.name} at ({p.box.left:.2f}, {p.box.bottom:.2f})" for p in leaves))
    report_foot(lad, bot, spine)
    report_supplies(spine, y_gap, xl, rm, vdd, xv, rv, x_pin)
    return top


def left_placed(P):
    return [p for k, p in P.items() if k in ("ketref_bufm", "ketref_bufh")]


def report_foot(lad, bot, spine):
    """Print the foot's path from the ladder's bar to the core's edge and its drop at 16 uA (DR15)."""
    path, rs = kit_resistance()
    parts = foot_lead(lad)
    # the core adds no strap of its own: the ladder sits on the core's bottom edge, where BOT's lead
    # ends, BOT_CLEAR from the VSS pin
    print("BOT (ladder foot) path: the ladder's own lead, measured in its shapes: "
          + ", ".join(f"{n} {v:.2f} sq" if n.startswith("Metal") else f"{n} {v} cuts" for n, v in parts)
          + f"; the core's own strap: 0 sq (the lead ends on the core's bottom edge at x {bot.left:.2f} to "
          f"{bot.right:.2f} um, {spine.left - bot.right:.1f} um from the VSS pin)")
    print(f"  resistances from the kit's {os.path.relpath(path, os.environ.get('PDK_ROOT', '/opt/pdk'))} "
          "(Metal sheet resistance in Ohm/sq, vias in Ohm a cut)")
    for corner in ("typ", "high"):
        r = rs[corner]
        metal = sum(v * r[n] for n, v in parts if n.startswith("Metal"))
        vias = sum(r[n] / v for n, v in parts if n.startswith("Via"))
        uv = (metal + vias) * I_FOOT * 1e6
        used = ", ".join(f"{n} {r[n]:g}" for n, _ in parts)
        print(f"  {corner} ({used}): metal {metal:.3f} Ohm, vias {vias:.3f} Ohm, total {metal + vias:.3f} Ohm;"
              f" at 16 uA {uv:.1f} uV ({metal * I_FOOT * 1e6:.1f} uV in the metal): "
              + ("under" if uv < FOOT_MAX_UV else "NOT under") + f" {FOOT_MAX_UV:.0f} uV")


def report_supplies(spine, y_gap, xl, rm, vdd, xv, rv, x_pin):
    """Print the supply straps' squares and their drops at the plan's currents (typical Metal4/5)."""
    _, rs = kit_resistance()
    r4, r5 = rs["typ"]["Metal4"], rs["typ"]["Metal5"]
    s_sp = (spine.height()) / SW
    s_gap = (spine.right - xl) / SW
    s_left = (y_gap - rm.center().y) / SW
    i_sp, i_gap = 3 * I_BUF, 2 * I_BUF
    d_vss = (s_sp * i_sp + s_gap * i_gap + s_left * I_BUF) * r4
    s_top = abs(x_pin - (xv + SW / 2)) / VDD_W
    s_up = (vdd.top - rv.center().y) / SW
    d_vdd = (s_top * 2 * I_BUF + s_up * I_BUF) * r5
    print(f"supplies: VSS spine {s_sp:.1f} sq (3 buffers), across {s_gap:.1f} sq (bufm, bufh), up from bufm "
          f"{s_left:.1f} sq: {d_vss * 1e6:.0f} uV from the pin to bufm's rail at {I_BUF * 1e6:.0f} uA a buffer; "
          f"VDD {s_top:.1f} sq along the top, {s_up:.1f} sq down to bufm: {d_vdd * 1e6:.0f} uV")


def main():
    out = globals().get("out", "build/layout")
    names = globals().get("cells", ",".join(LEAVES)).split(",")
    png = globals().get("png")
    os.makedirs(out, exist_ok=True)
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    drawn = {}
    for name in names:
        module = __import__(name)
        drawn[name] = module.draw(ly)
        write(ly, drawn[name], os.path.join(out, f"{name}.gds"))
    if "cells" in globals():
        return                                  # single leaves only
    cell = core(ly, drawn)
    write(ly, cell, os.path.join(out, "ketref_core.gds"))
    if png:
        picture(ly, cell, png)


# The picture's layers: the kit's colours (sg13g2.lyp), wells, devices and the rppd bars under the metals.
SHOWN = ["NWell", "Activ", "GatPoly", "PolyRes", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def picture(ly, cell, path):
    """A small PNG of the core: the kit's layer colours, only SHOWN layers, no hierarchy frames."""
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    idx = view.load_layout(os.path.abspath(os.path.join(globals().get("out", "build/layout"),
                                                        "ketref_core.gds")), True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    keep = {f"{LAYER_NUM[n]}/0" for n in SHOWN}
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        src = f"{lp.source_layer}/{lp.source_datatype}"
        lp.visible = src in keep
        if src in ("31/0", "50/0", "67/0"):     # wells and the supply straps: outlined, sparse fill
            lp.dither_pattern = 5
        view.set_layer_properties(it, lp)
        it.next()
    view.zoom_fit()
    view.save_image(path, 900, 620)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} KB)")


LAYER_NUM = {"NWell": 31, "Activ": 1, "GatPoly": 5, "PolyRes": 128, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50,
             "Metal5": 67}

main()
