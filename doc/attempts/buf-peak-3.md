# Buffers' peak source and sink current >= 200 uA, attempt 3: attempt 2 with the tail doubled

Tried: attempt 2's loads, output devices and cascodes, R back at l = 120u, and bufl's tail XMPT at
w = 80u ng = 8 (40 uA, was 20 uA), so the pair has twice the current to steer into D1 and D2 at fast.
Run: `signoff sim signoff/ketref.toml bufl --corner C --samples 0 --schematic` at fast, slow and typ, in
a scratch copy of 0a14c40.
Figures (source / sink, uA): fast 197.9 / 185.8, slow 223.9 / 391.2, typ 253.3 / 288.9; quiescent
current 86.4 / 65.9 / 76.7 uA. PM with Cdec alone 48.2 / 46.2 / 46.5 deg.
Not kept: row 6 (at least 50 deg with Cdec alone) fails at every corner, and fast is still short of
200 uA. In this single-stage, load-compensated buffer the peak current at 100 mV of input error is
gm_eff x 100 mV wherever the stage stays linear (fast), and gm_eff with Cdec alone sets the unity gain
that the D-node pole must stay above for the phase margin: 200 uA at fast asks about 2 mS, twice the
plan's 1.1 mS, with the mirror and D-node poles that 1.1 mS already needs. bufh and bufm share the trade
(below): none of the three ideas brings either to 200 uA at fast.

bufh and bufm, the same idea (scratch copy of 6845a32): bufh's tail at 6 units (30 uA) with its fold
sources MPS1, MPS2 at 6 units: 108.4 / 113.1 uA at fast, 136.0 / 235.0 at slow, 142.4 / 164.9 at typ;
PM 71.0 / 73.2 / 73.2 deg, but its quiescent current 124 uA at fast (plan 80). bufm's tail at 40 uA
(XMNT ng=8 m=2): 111.8 / 104.1 uA at fast, 77.2 / 96.9 at slow, 96.5 / 109.0 at typ; PM 62.4 / 59.1 /
61.5 deg; quiescent 102 uA at fast.

Best figure kept: the drawn cells as they are, 65.2 to 166.2 uA (release run of b506bb9; rows buf*_source and
buf*_sink), with row 3 met at every corner and crossing.
