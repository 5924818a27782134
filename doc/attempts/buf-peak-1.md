# Buffers' peak source and sink current >= 200 uA, attempt 1: the LCMFB resistors doubled

Tried: in a scratch copy of 0a14c40, bufl's XR1 and XR2 at l = 240u (R/2 = 62 kOhm, was 31 kOhm), so
the same input error swings D1 and D2 twice as far and drives the output devices harder.
Run: `signoff sim signoff/ketref.toml bufl --corner C --samples 0 --schematic` at fast, slow and typ.
Figures (source / sink, uA): fast 113.8 / 109.9, slow 161.4 / 180.8, typ 146.1 / 146.8 (the clean cell:
82.9 / 80.8 at fast). PM with Cdec alone 54.1 / 46.2 / 50.7 deg, gate charge per kick 5.04 fC at slow.
Not kept: still short of 200 uA everywhere, and row 6 (50 deg) and the gate-charge budget (5 fC) fail
at slow: the doubled D-node gain doubles gm_eff and GBW with Cdec alone, which the D-node pole (also
halved) no longer follows.

bufh and bufm, the same idea (runs as above, `bufh` and `bufm`, scratch copy of 6845a32): bufh's XR1,
XR2 at l = 430u (R/2 = 112 kOhm): source / sink 79.3 / 80.7 uA at fast, 128.5 / 197.2 at slow, 117.4 /
127.8 at typ, PM with Cdec alone 55.3 / 56.9 / 55.8 deg, gate charge 9.5 fC. bufm's at l = 240u:
106.8 / 99.5 uA at fast, 76.5 / 95.7 at slow, 94.3 / 107.2 at typ, PM 52.7 / 47.1 / 50.8 deg (row 6
fails at slow).
