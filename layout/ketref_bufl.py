# ketref_bufl drawn from the kit's PCells (spice/ketref_bufl.spice): PMOS row, Metal3 track channel, NMOS row.
from draw import Wires, buffer_frame, channel, rchain, row

P = "VDD"
N = "VSS"

# PMOS row, (w, l, ng, d, g, s) left to right. Dummies (all terminals on VDD) close every group.
DUMMY_P10 = (10, 1, 1, P, P, P)
DUMMY_P12 = (12, 0.5, 1, P, P, P)
DUMMY_P4 = (4, 0.5, 1, P, P, P)
MPT = (10, 1, 1, "TS", "IB", P)          # tail 40u/1u as four 10u/1u units
PMOS = [
    # bias: diode MPB centred in the four tail units, MPC beside them, all the same 10u/1u unit
    DUMMY_P10, (10, 1, 1, "VBN", "IB", P), MPT, MPT, (10, 1, 1, "IB", "IB", P), MPT, MPT, DUMMY_P10,
    # input pair in common centroid A B B A, each side two 24u/0.5u halves of its 48u/0.5u
    DUMMY_P12, (24, 0.5, 2, "D1", "INP", "TS"), (24, 0.5, 2, "D2", "INN", "TS"),
    (24, 0.5, 2, "D2", "INN", "TS"), (24, 0.5, 2, "D1", "INP", "TS"), DUMMY_P12,
    # mirror M7:M5 1:3 interdigitated 5 5 7 5, their cascodes in the same order beside them
    DUMMY_P4, (4, 0.5, 1, "X5", "G7", P), (4, 0.5, 1, "X5", "G7", P), (4, 0.5, 1, "X7", "G7", P),
    (4, 0.5, 1, "X5", "G7", P), DUMMY_P4,
    (12, 0.5, 2, "OUT", "VBP", "X5"), (12, 0.5, 2, "OUT", "VBP", "X5"), (12, 0.5, 2, "G7", "VBP", "X7"),
    (12, 0.5, 2, "OUT", "VBP", "X5"),
    (2, 4, 1, "VBP", "VBP", P),          # MPCD
]


def load(side, k):
    """Segment k (0 top .. 5 foot) of side 1 or 2's six-high LCMFB load stack."""
    nodes = ["D%d" % side] + ["N%d%s" % (side, c) for c in "ABCDE"] + [N]
    return (24, 1, 2, nodes[k], "CM", nodes[k + 1])


DUMMY_N12 = (12, 1, 1, N, N, N)
DUMMY_N3 = (3, 1, 1, N, N, N)
NMOS = [
    # load stacks side by side, segments paired 1 2 2 1 so that each level's pair shares a centroid
    DUMMY_N12, load(1, 0), load(2, 0), load(2, 1), load(1, 1), load(1, 2), load(2, 2), load(2, 3),
    load(1, 3), load(1, 4), load(2, 4), load(2, 5), load(1, 5), DUMMY_N12,
    # M8:M6 3:1 in 1u units interdigitated 8 8 6 8, their cascodes in the same order beside them
    DUMMY_N3, (3, 1, 1, "X8", "D1", N), (3, 1, 1, "X8", "D1", N), (3, 1, 1, "X6", "D2", N),
    (3, 1, 1, "X8", "D1", N), DUMMY_N3,
    (18, 0.5, 2, "OUT", "VBN", "X8"), (18, 0.5, 2, "OUT", "VBN", "X8"), (18, 0.5, 2, "G7", "VBN", "X6"),
    (18, 0.5, 2, "OUT", "VBN", "X8"),
    (1, 2, 1, "VBN", "VBN", N), (1, 2, 1, "VBP", "VBN", N),   # MNCD, MNCS
]

# R1 (D1-CM) and R2 (D2-CM), 120u each as four 30u bars; R1 on bars 1 2 7 8 and R2 on 3 to 6 share
# one centroid; the two end bars are dummies on VSS.
RBARS = [(N, N), ("D1", "_a"), ("RA", "_a"), ("D2", "_b"), ("_c", "_b"), ("_c", "_d"), ("CM", "_d"),
         ("RA", "_e"), ("CM", "_e"), (N, N)]

TRACKS = [N, "N1A", "N1B", "N1C", "N1D", "N1E", "N2A", "N2B", "N2C", "N2D", "N2E", "X8", "X6", "RA",
          "CM", "D1", "D2", "OUT", "G7", "VBN", "VBP", "X5", "X7", "TS", "IB", "INP", "INN", P]
PORTS = ["INP", "INN", "OUT", "IB"]


def draw(ly):
    cell = ly.create_cell("ketref_bufl")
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
    pends, xp = row(cell, w, "pmos", x0, yp, PMOS, "down", P, vdd_y)
    width = max(xn, xp) + 1.5
    channel(w, nends + pends, TRACKS, ych, 0.6, PORTS + [N, P], 0.0, width)
    buffer_frame(cell, w, ty, PORTS, yn, yp, vss_y, vdd_y, width, N, P)
    return cell
