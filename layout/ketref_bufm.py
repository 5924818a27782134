# ketref_bufm drawn from the kit's PCells (spice/ketref_bufm.spice): PMOS row, Metal3 track channel, NMOS row.
from draw import Wires, buffer_frame, channel, rchain, row

P = "VDD"
N = "VSS"


def load(side, k):
    """Segment k (0 top .. 3 foot) of side 1 or 2's four-high LCMFB load stack."""
    nodes = ["D%d" % side] + ["P%d%s" % (side, c) for c in "ABC"] + [P]
    return (40, 1, 2, nodes[k], "CM", nodes[k + 1])


# PMOS row, (w, l, ng, d, g, s) left to right. Dummies (all terminals on VDD) close every group.
DUMMY_P20 = (20, 1, 1, P, P, P)
DUMMY_P5 = (5, 1, 1, P, P, P)
PMOS = [
    # load stacks side by side, segments paired 1 2 2 1 so that each level's pair shares a centroid
    DUMMY_P20, load(1, 0), load(2, 0), load(2, 1), load(1, 1), load(1, 2), load(2, 2), load(2, 3),
    load(1, 3), DUMMY_P20,
    # M5:M6 3:1 in 5u/1u units interdigitated 5 5 6 5, their cascodes in the same order beside them
    DUMMY_P5, (5, 1, 1, "X5", "D1", P), (5, 1, 1, "X5", "D1", P), (5, 1, 1, "X6", "D2", P),
    (5, 1, 1, "X5", "D1", P), DUMMY_P5,
    (30, 0.5, 2, "OUT", "VBP", "X5"), (30, 0.5, 2, "OUT", "VBP", "X5"), (30, 0.5, 2, "G7", "VBP", "X6"),
    (30, 0.5, 2, "OUT", "VBP", "X5"),
    (2, 2.5, 1, "VBP", "VBP", P), (2, 2.5, 1, "VBN", "VBP", P),   # MPCD, MPCS
]

DUMMY_N5 = (5, 2, 1, N, N, N)
DUMMY_N15 = (15, 1, 1, N, N, N)
DUMMY_N8 = (8, 2, 1, N, N, N)
MNT = (5, 2, 1, "TS", "IB", N)           # tail 20u/2u as four 5u/2u units
NMOS = [
    # bias: diode MNB centred in the four tail units, MNC beside them, all the same 5u/2u unit
    DUMMY_N5, (5, 2, 1, "VBP", "IB", N), MNT, MNT, (5, 2, 1, "IB", "IB", N), MNT, MNT, DUMMY_N5,
    # input pair in common centroid A B B A, each side two 30u/1u halves of its 60u/1u
    DUMMY_N15, (30, 1, 2, "D1", "INP", "TS"), (30, 1, 2, "D2", "INN", "TS"),
    (30, 1, 2, "D2", "INN", "TS"), (30, 1, 2, "D1", "INP", "TS"), DUMMY_N15,
    # mirror M7:M8 1:3 interdigitated 8 8 7 8, the sink's cascodes beside them
    DUMMY_N8, (8, 2, 1, "X8", "G7", N), (8, 2, 1, "X8", "G7", N), (8, 2, 1, "G7", "G7", N),
    (8, 2, 1, "X8", "G7", N), DUMMY_N8,
    (32, 0.5, 2, "OUT", "VBN", "X8"), (32, 0.5, 2, "OUT", "VBN", "X8"), (32, 0.5, 2, "OUT", "VBN", "X8"),
    # VBN replica stack MNCD over MNCE
    (25, 0.5, 2, "VBN", "VBN", "XB1"), (6.3, 2, 1, "XB1", "XB1", N),
]

# R1 (D1-CM) and R2 (D2-CM), 120u each as four 30u bars; R1 on bars 1 2 7 8 and R2 on 3 to 6 share
# one centroid; the two end bars are dummies on VSS.
RBARS = [(N, N), ("D1", "_a"), ("RA", "_a"), ("D2", "_b"), ("_c", "_b"), ("_c", "_d"), ("CM", "_d"),
         ("RA", "_e"), ("CM", "_e"), (N, N)]

# tracks bottom up: nets of the NMOS row only, the nets both rows share, the PMOS row's own; an NMOS
# strap then never rises past a track that a PMOS strap comes down to, but for the shared ones
TRACKS = [N, "X8", "XB1", "RA", "TS", "INP", "INN", "IB", "G7", "VBN", "D2", "D1", "OUT", "CM", "VBP",
          "X5", "X6", "P1A", "P1B", "P1C", "P2A", "P2B", "P2C", P]
PORTS = ["INP", "INN", "OUT", "IB"]
XP = 1.6                                 # PMOS row offset: no strap of one row lands beside the other's


def draw(ly):
    cell = ly.create_cell("ketref_bufm")
    w = Wires(cell)
    x0 = 2.5                                  # inside the rings and the edge straps
    # NMOS: ring bar under the VSS rail (y 0 to 2), actives' tops at yn, rppd bars 30u below it
    vss_y, yn = 1.0, 34.0
    # rppd 1 um inside the ring: its pSD must keep 0.31 from the ring's (pSD.b)
    nends, xr = rchain(cell, w, x0 + 0.5, yn + 0.2, 30, RBARS, N, vss_y), x0 + 2.0 * len(RBARS) + 1.0
    ends, xn = row(cell, w, "nmos", xr, yn, NMOS, "up", N, vss_y)
    nends += ends
    ych = yn + 4.0                            # channel above the NMOS ring's top bar
    ty = {n: ych + i * 0.6 for i, n in enumerate(TRACKS)}
    yp = ty[P] + 3.5                          # PMOS actives' bottoms, gates below
    vdd_y = yp + max(d[0] / d[2] for d in PMOS) + 1.5
    pends, xp = row(cell, w, "pmos", x0 + XP, yp, PMOS, "down", P, vdd_y)
    width = max(xn, xp) + 1.5
    channel(w, nends + pends, TRACKS, ych, 0.6, PORTS + [N, P], 0.0, width)
    buffer_frame(cell, w, ty, PORTS, yn, yp, vss_y, vdd_y, width, N, P)
    return cell
