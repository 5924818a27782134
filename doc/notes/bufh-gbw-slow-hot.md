# bufh: GBW with Cdec + 4 pF under the settling floor at slow_hot

**Failure.** make crossings on fa411e6 gave bufh's unity gain with Cdec + 4 pF at 4.65 MHz at slow_hot
(ss, 1.08 V, 95 C), under the specification's settling floor of 4.9 MHz (row 3 there was still
0.016 mV).
**Cause.** bufh's gm_eff is gm1 x R/4 x (gm8 + 3 gm6); R/2 was set at 48 kOhm against the phase margin
at fast_cold, and at slow_hot the pair's and output devices' gm are lowest. The block bench showed
82 deg of phase margin there and 76 deg at fast_cold (with Cdec's series rppd), so R had room.
**Fix.** XR1 and XR2 at l = 215u (R/2 = 56 kOhm; the layout's eight bars each 26.875u, the NMOS row
2 um higher). Runs: `signoff sim signoff/ketref.toml bufh --corner slow --at temp=95 --samples 0`
(extracted, scratch copy of 61c1ad0 with this change): gbw_mhz 5.26, pm_deg 77.3, dc_gain_db 59.3;
`--schematic` at fast_cold: pm_deg 73.2 (76.3 before); `pm --corner fast --at temp=-40 --schematic`:
bufh's loop 71.8 deg, the least of the four loops still bufm's 59.4. `signoff run
signoff/ketref_bufh.toml` (DRC, LVS, extraction, its row): SIGNOFF PASS; signoff/ketref_core.toml:
LVS and DRC pass, OPEN on its two `tool:` rows as before.
