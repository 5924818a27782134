# Buffers' peak source and sink current >= 200 uA, attempt 2: bufl's output devices deeper in weak inversion

Tried: in a scratch copy of 0a14c40, bufl's LCMFB loads 3x wider (72u per 1 um segment) with M8 at 9
units and M6 at 3 (the same ratios, so the same quiescent current, each device deeper in weak inversion
at rest), the output cascodes M8C and M5C twice as wide so their fixed gates do not cap the peak, and
XR1, XR2 at l = 180u (R/2 = 47 kOhm).
Run: `signoff sim signoff/ketref.toml bufl --corner C --samples 0 --schematic` at fast, slow and typ
(the same loads and output devices with R unchanged gave 77.9 / 77.3 uA at fast and 173 / 223 uA at slow).
Figures (source / sink, uA): fast 99.1 / 97.6, slow 218.1 / 320.1, typ 204.0 / 198.4. PM with Cdec
alone 56.8 / 55.4 / 53.7 deg; quiescent current 49.8 / 39.0 / 44.5 uA; row-3-style settling at 250 ns
0.0005 mV or less.
Not kept: met at slow and nearly at typ, missed by half at fast. At fast (ff, 95 C) the output current
against input error is a straight line up to 100 mV (0.9 to 1 mS): the pair is in moderate inversion and
never steers its tail fully within 100 mV, so the class-AB stage gives only its small-signal gain.

bufh and bufm, the same idea (scratch copy of 6845a32): bufh with its LCMFB loads 3x wider, M8 at 9
units, M6 at 3, M8C twice as wide, M5 at 6 units and M7 at 2, R at l = 320u: 61.8 / 62.5 uA at fast,
219.6 / 286.3 at slow, 131.5 / 137.3 at typ, PM 55.8 / 58.6 / 54.9 deg. bufm with its PMOS loads 3x
wider, M5 at 9 units and M6 at 3, both cascodes twice as wide, R at l = 180u (and, in a second run,
M7 and M8 three times as wide): the quiescent current rose to 197 to 234 uA and the PM fell to 13 to
21 deg at every corner, so this scaling did not keep bufm's quiescent point and says nothing about its
peak (304 / 197 uA at fast for 197 uA of quiescent current); not pursued for lack of time.
