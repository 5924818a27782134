# ketref_bufh drawn from the kit's PCells (spice/ketref_bufh.spice): PMOS row, Metal3 track channel, NMOS row.
from draw import Wires, buffer_frame, channel, rchain, row

P = "VDD"
N = "VSS"

# PMOS row, (w, l, ng, d, g, s) left to right. Dummies (all terminals on VDD) close every group. The
# fold sources sit over the input pair (A1, A2) and the fold devices over the R1/R2 chain and M8/M6
# (D1, D2), so that the high-impedance nets D1 and D2 stay short (design note "Buffer layout:
# ketref_bufh's D1 and D2 ran the width of the cell").
DUMMY_P2 = (8, 2, 1, P, P, P)            # one finger of the 16u/2u unit
DUMMY_P05 = (8, 0.5, 1, P, P, P)         # one finger of the fold devices
MPS1 = (16, 2, 2, "A1", "VBS", P)        # fold sources, 3 units of 16u/2u each
MPS2 = (16, 2, 2, "A2", "VBS", P)
PMOS = [
    # MPS1 and MPS2 around their diode MPBS (the same unit) in common centroid A B B S A A B: both
    # centroids on MPBS; MPBN (one more unit, VBN's source) beside them
    DUMMY_P2, MPS1, MPS2, MPS2, (16, 2, 2, "VBS", "VBS", P), MPS1, MPS1, MPS2,
    (16, 2, 2, "VBN", "VBS", P), DUMMY_P2,
    # fold devices MPF1 and MPF2 side by side, their bias diode MPBF (half a fold device) beside them
    DUMMY_P05, (16, 0.5, 2, "D1", "VBF", "A1"), (16, 0.5, 2, "D2", "VBF", "A2"),
    (8, 0.5, 1, "VBF", "VBF", "SBF"), DUMMY_P05,
    # mirror M7:M5 1:3 in 8u/2u units interdigitated 5 5 7 5
    DUMMY_P2, (8, 2, 1, "OUT", "G7", P), (8, 2, 1, "OUT", "G7", P), (8, 2, 1, "G7", "G7", P),
    (8, 2, 1, "OUT", "G7", P), DUMMY_P2,
]


def load(side, k):
    """Segment k (0 top .. 5 foot) of side 1 or 2's six-high LCMFB load stack."""
    nodes = ["D%d" % side] + ["N%d%s" % (side, c) for c in "ABCDE"] + [N]
    return (24, 1, 2, nodes[k], "CM", nodes[k + 1])


# NMOS row in three parts, left to right: bias and input pair; then, after the R1/R2 chain, the
# output units and the loads; then, after the cascodes, the RBF/RBN chain.
DUMMY_N5 = (5, 2, 1, N, N, N)
DUMMY_N15 = (15, 1, 1, N, N, N)
DUMMY_N12 = (12, 1, 1, N, N, N)
DUMMY_N18 = (1.8, 1, 1, N, N, N)
MNT = (5, 2, 1, "TS", "IB", N)           # tail 15 uA as three 5u/2u units of the diode
NMOS_IN = [
    # bias: every current source a 5u/2u unit around the diode MNB at 0: the tail at -3, +1, +2
    # (centroid on the diode), MNBF at -2, MNBS at -1
    DUMMY_N5, MNT, (5, 2, 1, "VBF", "IB", N), (5, 2, 1, "VBS", "IB", N), (5, 2, 1, "IB", "IB", N),
    MNT, MNT, DUMMY_N5,
    # input pair in common centroid A B B A, each side two 30u/1u halves of its 60u/1u
    DUMMY_N15, (30, 1, 2, "A1", "INP", "TS"), (30, 1, 2, "A2", "INN", "TS"),
    (30, 1, 2, "A2", "INN", "TS"), (30, 1, 2, "A1", "INP", "TS"), DUMMY_N15,
]
NMOS_OUT = [
    # M8:M6 3:1 in 1.8u/1u units interdigitated 8 8 6 8, next to the chain's D1 and D2 ends
    DUMMY_N18, (1.8, 1, 1, "X8", "D1", N), (1.8, 1, 1, "X8", "D1", N), (1.8, 1, 1, "X6", "D2", N),
    (1.8, 1, 1, "X8", "D1", N), DUMMY_N18,
    # load stacks side by side, the top (D1, D2) level first, segments paired 1 2 2 1 so that each
    # level's pair shares a centroid
    DUMMY_N12, load(1, 0), load(2, 0), load(2, 1), load(1, 1), load(1, 2), load(2, 2), load(2, 3),
    load(1, 3), load(1, 4), load(2, 4), load(2, 5), load(1, 5), DUMMY_N12,
    # the cascodes of M8:M6 in the units' order, then the VBN diode MNBN (one cascode unit)
    (10.8, 0.5, 2, "OUT", "VBN", "X8"), (10.8, 0.5, 2, "OUT", "VBN", "X8"),
    (10.8, 0.5, 2, "G7", "VBN", "X6"), (10.8, 0.5, 2, "OUT", "VBN", "X8"),
    (10.8, 0.5, 2, "VBN", "VBN", "SBN"),
]


def series(top, bottom, n, tag):
    """n bars (n even) from node `top` to node `bottom`, both at the bars' tops, local joints named
    after `tag`."""
    nodes = [top] + ["_%s%d" % (tag, i) for i in range(n - 1)] + [bottom]
    return [(nodes[i], nodes[i + 1]) if i % 2 == 0 else (nodes[i + 1], nodes[i]) for i in range(n)]


# R1 (D1-CM) and R2 (D2-CM), 215u each as eight 26.875u bars: R1 on bars 1-4 and 13-16 (joined on
# the channel's track RA), R2 on bars 5-12, one centroid; D1 and D2 at the right, toward M8:M6 and
# the loads; the two end bars are dummies on VSS.
RL = 215.0 / 8
RBARS = ([(N, N)] + series("CM", "RA", 4, "a") + series("CM", "D2", 8, "b") + series("RA", "D1", 4, "c")
         + [(N, N)])
# RBF (VDD-SBF) and RBN (SBN-VSS), 200u each as eight 25u bars, at the row's right end
BL = 200.0 / 8
BBARS = series("SBN", N, 8, "e") + series("SBF", P, 8, "d")

# tracks bottom up: nets of the NMOS row only, then the nets both rows share, in an order where no
# strap of one row meets one of the other (XP 0.6 and 1.2 um both leave none). The high-impedance
# D1 and D2 (and X8 and X6) each run beside nets that are short where they run (design note "Buffer
# layout: ketref_bufh's D1 and D2 ran the width of the cell").
TRACKS = [N, "TS", "IB", "INP", "INN", "CM", "RA", "N1A", "X8", "N1B", "N1C", "N1D", "N1E", "N2A",
          "N2B", "X6", "N2C", "N2D", "N2E", "SBN",
          "D1", "A1", "D2", "A2", "VBF", "G7", "VBS", "SBF", "VBN", "OUT", P]
PORTS = ["INP", "INN", "OUT", "IB"]
XP = 0.6                                 # PMOS row offset: no strap of one row lands beside the other's
#                                          (note "Buffer layout: ketref_bufh's straps of the two rows met")


def draw(ly):
    cell = ly.create_cell("ketref_bufh")
    w = Wires(cell)
    x0 = 2.5                                  # inside the rings and the edge straps
    # NMOS: ring bar under the VSS rail (y 0 to 2), actives' tops at yn, rppd bars up to 27u below it
    vss_y, yn = 1.0, 31.0
    # each rppd chain starts 1.2 um after a device (the row's gap) and ends 1.5 um before the next
    # one; the last bar 1 um inside the ring: its pSD must keep 0.31 from the ring's (pSD.b)
    nends, x = row(cell, w, "nmos", x0, yn, NMOS_IN, "up", N, vss_y)
    nends += rchain(cell, w, x, yn + 0.2, RL, RBARS, N, vss_y)
    ends, x = row(cell, w, "nmos", x + 2.0 * len(RBARS) + 0.5, yn, NMOS_OUT, "up", N, vss_y)
    nends += ends + rchain(cell, w, x, yn + 0.2, BL, BBARS, N, vss_y)
    xn = x + 2.0 * len(BBARS) + 0.5
    ych = yn + 4.0                            # channel above the NMOS ring's top bar
    ty = {n: ych + i * 0.6 for i, n in enumerate(TRACKS)}
    yp = ty[P] + 3.5                          # PMOS actives' bottoms, gates below
    vdd_y = yp + max(d[0] / d[2] for d in PMOS) + 1.5
    pends, xp = row(cell, w, "pmos", x0 + XP, yp, PMOS, "down", P, vdd_y)
    width = max(xn, xp) + 1.5
    channel(w, nends + pends, TRACKS, ych, 0.6, PORTS + [N, P], 0.0, width)
    buffer_frame(cell, w, ty, PORTS, yn, yp, vss_y, vdd_y, width, N, P)
    return cell
