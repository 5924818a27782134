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
plan's 1.1 mS, with the mirror and D-node poles that 1.1 mS already needs. Only bufl was tried; bufh
(folded) and bufm (weak-inversion pair) share the single-stage trade, and were not tried.
Best figure kept: the drawn cells as they are, 60.8 to 153.2 uA (signoff run; rows buf*_source and
buf*_sink), with row 3 met at every corner and crossing.
