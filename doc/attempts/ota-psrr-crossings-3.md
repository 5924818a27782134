# OTA supply rejection at three crossings, attempt 3: attempt 2 with VBN filtered (proposed)

Tried: attempt 2 at 5.25 pF (XCX, 50u x 70u from F1 to VSS) and a second cap_cmim XCBN of 5.25 pF
from VBN to VSS, filtering the sink bias noise that XCX let through.
Runs (scratch clone of 7a88a75, out /tmp/h4/r/a3 and /tmp/h4/r/final): `signoff sim
signoff/ketref.toml ota --corner typ|slow|fast --samples 0 --schematic`, `--corner fast --at
vdd=1.08`, `--corner slow --at temp=95`, `--corner fast --at temp=-40`, `signoff sim
signoff/ketref_crossings.toml ota --corner fast_wcs|sf_low|fs_low|slow_bcs`; `kick --corner
typ|slow`, `noise --corner typ|fast`, `dc --corner typ|slow|fast`, `psrr --corner slow --at
temp=95`, `pm --corner fast --at temp=-40`, all `--samples 0 --schematic`.
Figures (before in brackets): psrr_db 58.1 (50.5) slow_hot, 60.2 (53.7) fast_low, 60.3 (53.6)
fast_wcs, 61.7 / 63.2 / 61.7 (54.8 / 54.6 / 55.5) typ / slow / fast, 63.2 to 65.6 at fast_cold,
sf_low, fs_low, slow_bcs. A0 73.2 / 74.6 / 71.0 dB, iq_ua 28.4 at typ, offset -0.09 to -0.03 mV: all
unchanged. OTA PM in its loop 63.3 / 63.4 / 63.1 / 63.0 deg at typ / slow / fast / fast_low (67.1 /
67.3 / 66.8 / 66.7), 60.9 at fast_cold (64.2). Kick: vota_err_mv / unkicked_mv 0.0140 / 0.0120 at
typ (0.0125 / 0.0098), worst 0.0152 / 0.0150 at slow_hot (0.0157 / 0.0142). noise_uvrms 65.17 at typ
(66.07), 76.49 at fast (77.18). dc ran at typ, slow, fast (vdiff_mv 399.8, 399.8, 399.6). Row 5 at
slow_hot 63.2 dB (52.9); pm bench at fast_cold: the OTA 60.5 deg (63.7), the least 59.4 (bufm,
unchanged).
Kept as the proposal to the lead (the diff is in h4's report): every figure of the brief holds. Cost:
4 deg of the OTA's PM and two 3500 um2 MIM capacitors.
