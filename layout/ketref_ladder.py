# ketref_ladder drawn from the kit's PCells (spice/ketref_ladder.spice): 16 rppd bars in common centroid; draw(ly) makes it.
import pya

from draw import label, pcell, rect, ring

# The bars: the schematic's size. PITCH leaves a 1 um poly gap: SalBlock (0.2 um beyond the poly each
# side) keeps 0.6 um > Sal.b 0.42 um, and the gap stays small against the bar, so that neighbouring
# units see nearly the same gradient.
BAR_W = 5.0
BAR_L = 60.0
PITCH = 6.0
NBARS = 18                        # 16 unit bars and one dummy at each end
UNITS = "ABCD"
# The end contact stripes that the rppd PCell draws on Metal1, in its own coordinates.
STRIPE_BOT = (-0.43, -0.13)
STRIPE_TOP = (60.13, 60.43)

DROP_W = 2.0                      # Metal1 drop from a bar's end stripe to its track: 16 uA, short
TRACK_W = 1.0                     # Metal2 straps: wider than 0.39 um (Mn.e, 0.24 um), kept 1 um apart
TRACK_PITCH = 2.0
LEAD_W = 1.0                      # Metal3 port leads to the cell's edge
RING_W = 1.2                      # ptap guard ring: room for a 2 x 2 via array to Metal3 (VSS)
RING_GAP = 3.0                    # ring to the outer bars' poly: SalBlock, pSD, EXTBlock all clear
# Via arrays: each strap end carries the unit's 16 uA through 3 x 2 cuts, so that the vias' resistance
# and its spread, counted six times a unit, stay far below the 0.1 % ratio budget (one cut would not).
CUTS = (3, 2)
FOOT_W = 6.0                      # TOP's and BOT's pad and Metal3 lead: 1 um clear of the next bar's drop
FOOT_PAD = 3.0                    # their Metal1 pad's depth below the end stripe (no track passes under bars 1 and 13)
FOOT_CUTS = (13, 6)               # cuts a level under that pad: the vias' share of the foot's 20 uV, high-end resistance too

# Series straps. A unit's bars k = 1..4 run: seg1 bottom (the unit's first node), seg1 top - seg2 top,
# seg2 bottom - seg3 bottom, seg3 top - seg4 top, seg4 bottom (its last node). Track order from the
# array outwards is A, D, C, B on both sides: a track farther out has longer drops, and the drops
# then sum to the same length in the upper half (A + B) as in the lower half (C + D).
TRACK_ORDER = "ADCB"
# Port straps, below the inner ones: each joins the last bar of one unit to the first of the next.
JOINS = {"T06": ("A", "B"), "T02": ("C", "D"), "MID": ("B", "C")}


def via_array(cell, x, y, lo, hi, cols, rows):
    """The kit's via_stack PCell centred at (x, y), from metal lo to metal hi (its counts are ints)."""
    pc = cell.layout().create_cell("via_stack", "SG13_dev",
                                   {"b_layer": lo, "t_layer": hi, "vn_columns": cols, "vn_rows": rows})
    if pc is None:
        raise RuntimeError("no PCell via_stack")
    cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(x, y)))


def draw(ly):
    top = ly.create_cell("ketref_ladder")

    def xc(i):                    # centre of bar i (0 and NBARS - 1 are the dummies)
        return i * PITCH + BAR_W / 2

    # unit -> its 4 bars in series order: A B C D D C B A A B C D D C B A, so that every unit has its
    # centroid at the array's centre and a linear gradient of the sheet cancels in every ratio
    order = (UNITS + UNITS[::-1]) * 2
    bars = {u: [1 + i for i, v in enumerate(order) if v == u] for u in UNITS}
    for i in range(NBARS):
        pcell(top, "rppd", i * PITCH, 0.0, w=f"{BAR_W:g}u", l=f"{BAR_L:g}u", b="0")

    # Track heights: inner tracks on both sides, then the port tracks below the inner bottom ones; the
    # nearest track's centre is 2.07 um beyond the stripe, its via array's pad 1.76 um clear of it.
    y_top = {u: STRIPE_TOP[1] + 2.07 + TRACK_PITCH * k for k, u in enumerate(TRACK_ORDER)}
    y_bot = {u: STRIPE_BOT[0] - 2.07 - TRACK_PITCH * k for k, u in enumerate(TRACK_ORDER)}
    for k, p in enumerate(JOINS):
        y_bot[p] = STRIPE_BOT[0] - 2.07 - TRACK_PITCH * (len(TRACK_ORDER) + k)
    y_lead = min(y_bot.values()) - 2.0          # TOP and BOT rise to Metal3 here

    def drop(i, end, y):
        """Metal1 from bar i's end stripe to height y, and a via array to Metal2 there."""
        if end == "bot":
            rect(top, "Metal1", xc(i) - DROP_W / 2, STRIPE_BOT[0], xc(i) + DROP_W / 2, y - 0.4)
        else:
            rect(top, "Metal1", xc(i) - DROP_W / 2, STRIPE_TOP[1], xc(i) + DROP_W / 2, y + 0.4)
        via_array(top, xc(i), y, "Metal1", "Metal2", *CUTS)

    def strap(i, j, y):
        rect(top, "Metal2", xc(i) - DROP_W / 2, y - TRACK_W / 2, xc(j) + DROP_W / 2, y + TRACK_W / 2)

    for u in UNITS:
        s = bars[u]
        for a, b in ((s[0], s[1]), (s[2], s[3])):          # seg1-seg2 and seg3-seg4 at the top
            drop(a, "top", y_top[u])
            drop(b, "top", y_top[u])
            strap(a, b, y_top[u])
        drop(s[1], "bot", y_bot[u])                         # seg2-seg3 at the bottom
        drop(s[2], "bot", y_bot[u])
        strap(s[1], s[2], y_bot[u])

    x_port, y_from = {}, {}
    for p, (u, v) in JOINS.items():
        i, j = bars[v][0], bars[u][3]
        drop(i, "bot", y_bot[p])
        drop(j, "bot", y_bot[p])
        strap(i, j, y_bot[p])
        # the lead leaves at the next unit's first bar: B, C and D start on three different bars
        x_port[p], y_from[p] = xc(i), y_bot[p]
        via_array(top, x_port[p], y_bot[p], "Metal2", "Metal3", 2, 2)

    # TOP and BOT: the first bar of A and the last bar of D, each on a lead of the same length down to
    # the lead track (a few ohms against 25 kOhm a half).
    # Each rises to Metal3 at once, through a Metal1 pad under the bar's end stripe and a 13 x 6
    # via array, and runs down on a wide Metal3 lead: the foot's path to the VSS pin must
    # drop under 20 uV at 16 uA (DR15), and TOP's lead is its twin, so the halves keep equal leads.
    for p, i in (("TOP", bars["A"][0]), ("BOT", bars["D"][3])):
        pad = (xc(i) - FOOT_W / 2, STRIPE_BOT[0] - FOOT_PAD, xc(i) + FOOT_W / 2, STRIPE_BOT[1])
        rect(top, "Metal1", *pad)
        via_array(top, xc(i), (pad[1] + pad[3]) / 2, "Metal1", "Metal3", *FOOT_CUTS)
        x_port[p], y_from[p] = xc(i), (pad[1] + pad[3]) / 2

    # Guard ring on VSS around the array and its tracks (draw.ring: the box is its outer edge).
    xr0 = -RING_GAP - RING_W
    xr1 = (NBARS - 1) * PITCH + BAR_W + RING_GAP + RING_W
    yr0 = y_lead - 2.0 - RING_W
    yr1 = max(y_top.values()) + 2.0 + RING_W
    ring(top, "ptap1", xr0, yr0, xr1, yr1, RING_W)

    # Dummies: both end stripes strapped on Metal1 to the ring's sides (shorted, on VSS).
    for i, x_ring in ((0, xr0 + 0.5), (NBARS - 1, xr1 - 0.5)):
        x_bar = xc(i) + (BAR_W / 2 - 0.02) * (1 if i == 0 else -1)
        for y0, y1 in (STRIPE_BOT, STRIPE_TOP):
            rect(top, "Metal1", x_ring, y0, x_bar, y1)

    # VSS leaves from the ring's bottom side under each dummy.
    y_ring = yr0 + RING_W / 2
    x_vss = [xc(0), xc(NBARS - 1)]
    for x in x_vss:
        via_array(top, x, y_ring, "Metal1", "Metal3", 2, 2)

    # Metal3 leads to the cell's bottom edge, labelled at their ends.
    y_edge = yr0 - 1.5
    leads = [(p, x_port[p], y_from[p]) for p in ("TOP", "T06", "MID", "T02", "BOT")]
    leads += [("VSS", x, y_ring) for x in x_vss]
    for p, x, y0 in leads:
        w = FOOT_W if p in ("TOP", "BOT") else LEAD_W
        rect(top, "Metal3", x - w / 2, y_edge, x + w / 2, y0 + (FOOT_PAD / 2 if w == FOOT_W else 0.35))
        label(top, "Metal3", x - LEAD_W / 2, y_edge, x + LEAD_W / 2, y_edge + LEAD_W, p)

    # Origin at the cell's lower-left corner.
    bb = top.dbbox()
    top.transform(pya.DTrans(-bb.left, -bb.bottom))
    # For the core: the size, the ports along the bottom edge, and BOT's own lead in the cell in
    # squares (the Metal1 pad under the bar's end, FOOT_CUTS a via level, then Metal3 to the edge).
    ports = " ".join(f"{p}@{x - bb.left:.2f}" for p, x, _ in sorted(leads, key=lambda t: t[1]))
    m3_sq = (y_from["BOT"] + FOOT_PAD / 2 - y_edge) / FOOT_W
    print(f"ketref_ladder: {bb.width():.2f} x {bb.height():.2f} um; Metal3 ports on the bottom edge "
          f"at x (um): {ports}; BOT lead in the cell: Metal1 {FOOT_PAD / FOOT_W:.2f} sq, "
          f"{FOOT_CUTS[0] * FOOT_CUTS[1]} cuts a via level, Metal3 {m3_sq:.1f} sq")
    return top
