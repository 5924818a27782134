# bufh: phase margin under 50 deg at fast_cold once extracted

**Failure.** With bufh's layout in the models configuration, `signoff sim signoff/ketref.toml pm
--corner fast --at temp=-40 --samples 0` gave bufh 49.0 deg (row 6 asks 50) with 13.1 MHz of unity
gain; on the schematic it had been 52.7 deg. The kept row pm_fast_cold would fail.
**Cause.** At ff and -40 C every weak-inversion gm rises, so gm_eff and the unity gain are highest
there (13 MHz against 5.2 MHz at slow_hot), while the non-dominant poles (D1/D2 and the M7:M5 mirror)
do not follow as far; the extracted wiring moved them lower still. Lowering R1/R2 would have taken
the DC loop gain at fast_low (56.3 dB) below the plan's 56 dB.
**Fix.** A series rppd with VRHIGH's Cdec (5u x 6u, about 0.35 kOhm; spice/ketref.spice) adds a zero
near 20 MHz. Same command: bufh 71.2 deg at fast_cold, 75.5 deg at typ, 79.0 deg at slow_hot. The kick
gains too (`signoff sim ... kick --samples 0`): settle150_mv at slow_hot 0.784 -> 0.139 mV, at fast_low
0.474 -> 0.318 mV, at typ 0.136 -> 0.081 mV; settle_mv at fast_low 0.116 -> 0.101 mV.
**Cost.** The DAC's charge now lands on VRHIGH's own node before it reaches Cdec, so bufh's input pair
sees a larger, ~1.5 ns error: the charge its input draws from VOTA per kick rose from 1.9 to 21.5 fC
(block bench bufh, whose Cdec now has the same series rppd, `signoff sim ... bufh --corner slow --at
temp=95 --samples 0`). In the whole circuit the kick bench's worst unkicked reference at typ moved from
0.044 to 0.047 mV and V(VOTA) from 0.043 to 0.048 mV; both were over DR2's 30 uV before (signoff/pending).
