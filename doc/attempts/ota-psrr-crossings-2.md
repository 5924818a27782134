# OTA supply rejection at three crossings, attempt 2: a twin of Cc from F1 to VSS

Tried: on 7a88a75, a cap_cmim XCX from F1 to VSS, so F1's share of the cascodes' VDD feedthrough
draws the same current as F2's through Cc and the mirror cancels it (attempt 1 gives the cause).
Runs (scratch clone, `--schematic`, the seven ota runs of attempt 1, out /tmp/h4/r/cx, cx50,
cx70). Figures, psrr_db slow_hot / fast_low / fast_wcs, and the least OTA PM of the seven:
XCX 7.5 pF (50u x 100u): 63.9 / 65.0 / 65.2 dB, PM 59.98 deg at fast_cold (64.2 before);
XCX 3.75 pF (50u x 50u): 55.1 / 57.7 / 57.8 dB, PM 61.8 deg;
XCX 5.25 pF (50u x 70u): 57.9 / 60.1 / 60.2 dB, PM 61.0 deg; A0, iq_ua and offset unchanged.
With 5.25 pF: `kick --corner typ|slow --samples 0 --schematic` (and their variants) vota_err_mv at
most 0.0151, unkicked_mv at most 0.0150; `dc --corner typ|slow|fast` ran (vdiff_mv 399.8, 399.8,
399.6); but `noise --corner typ --samples 0 --schematic` 69.07 uVrms against 66.1.
Not kept: noise. A per-device .noise breakdown (scratch deck of the noise bench at typ) put the rise on
the sink bias: MPN 25.4 -> 32.3 uVrms, MNB 19.9 -> 25.2; VBN's noise is common to both sinks and,
with F1 loaded by XCX, the mirror no longer cancels all of it. 3.75 pF read 68.1 uVrms in that deck.
