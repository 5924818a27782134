# OTA: VOTA rings after a DAC kick

**Failure.** With the folded-cascode OTA compensated through its cascode (5 uA per cascode branch,
M7 of six 20u/4u mirror units), the kick bench gave vota_err_mv 0.048 and unkicked_mv 0.047 at typ,
0.100 and 0.075 at fast_low, 0.094 and 0.057 at slow_hot, against DR2's 30 uV budget on VOTA and on
every reference a kick did not touch (the first-cut two-stage Miller OTA had 7 to 24 uV).

**Cause (measured).** A scratch copy of the kick deck that also saved the ladder taps and the OTA's
internal nodes showed no slow node: VBC and the OTA's IB moved by under 7 uV and settled in 30 ns, VBG
followed the pair's common source TL by ~20% and no more. VOTA, the taps and the OTA's F2 and O1
instead rang together at ~3.6 MHz after each kick (typ, kick on VRHIGH: VOTA -0.90 mV at 2 ns, +0.20 mV
at 60 ns, -0.07 mV at 200 ns, about 0.4 per half period). The pm bench's OTA loop (typ) gave PM 73 deg
at 1.06 MHz, so row 6 held, but the phase crossed -180 deg at 3.5 MHz with a gain margin of 8.1 dB: the
pole pair of the cascode compensation, near sqrt(gm_c gm7 / (C_O1 C_L)), sat at 3 to 4 x the unity
gain. C_O1 was mostly M7's gate (480 um2 at l = 4u) and gm_c was the 5 uA cascode's. A scratch block
deck (the OTA in its ladder loop, 20 fC into VOTA) isolated the two: M7 at l = 1u alone gave 11 dB of
gain margin and 67 uV of tail after 200 ns from a 2.7 mV step; 7.5 uA cascodes alone 12 dB and 139 uV;
both 16 dB at 12.6 MHz and 20 uV (the old OTA 8.5 dB and 296 uV).

**Fix.** Cascode branches at 7.5 uA (sinks five 8u/8u units, cascodes 30u/2u, paid for by a sink
diode of one unit, 1:5), M7 at w = 5u l = 1u m = 6 (30 um2 of gate on O1) and, to win back the first
stage's gain, the mirror at w = 50u l = 10u ng = 5 m = 3 (doc/attempts/ota-recovery-2.md). The kick
budget is met at every corner checked (vota_err_mv 0.008 to 0.016, unkicked_mv 0.009 to 0.016 mV) and
the OTA loop keeps PM >= 63.8 deg with 22 dB of gain margin. Kept by the lead after checking it with
`signoff sim ... --samples 0`: OTA block bench A0 71.7 / 73.3 / 68.9 / 67.4 dB at typ / slow / fast /
fast_low (before: 70.8 / 73.0 / 67.8 / 66.7), own current 35.0 uA at typ (37.6), offset within 0.04 mV;
psrr 53.4 dB or more at typ, slow, fast, fast_low, slow_hot, fast_cold; every headroom line positive at
fast_low (OTA sink +0.034 V).
**Cost, open.** The noise stretch row gets worse: 69.4 uVrms at typ and 81.8 at fast (noise bench;
58.6 and 68.3 before). Neither the sink diode (2 or 4 units: 67.9, 66.6) nor M7's length (2u: 70.1;
4u: 73.4) accounts for it; a per-device .noise breakdown is the next step (signoff/pending). The trade
was taken because the kick is ketref's purpose: row 3 at fast_low goes from half its limit to a
tenth, and the 150 ns stretch and DR2's budget are met, against a stretch row that was missed already.
