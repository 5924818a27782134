# Buffers' peak source and sink current >= 200 uA, attempt 1: bufl's LCMFB resistors doubled

Tried: in a scratch copy of 0a14c40, bufl's XR1 and XR2 at l = 240u (R/2 = 62 kOhm, was 31 kOhm), so
the same input error swings D1 and D2 twice as far and drives the output devices harder.
Run: `signoff sim signoff/ketref.toml bufl --corner C --samples 0 --schematic` at fast, slow and typ.
Figures (source / sink, uA): fast 113.8 / 109.9, slow 161.4 / 180.8, typ 146.1 / 146.8 (the clean cell:
82.9 / 80.8 at fast). PM with Cdec alone 54.1 / 46.2 / 50.7 deg, gate charge per kick 5.04 fC at slow.
Not kept: still short of 200 uA everywhere, and row 6 (50 deg) and the gate-charge budget (5 fC) fail
at slow: the doubled D-node gain doubles gm_eff and GBW with Cdec alone, which the D-node pole (also
halved) no longer follows.
