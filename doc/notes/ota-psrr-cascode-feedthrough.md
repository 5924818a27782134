# OTA: supply rejection through the cascodes' feedthrough

**Failure.** The OTA's input-referred supply rejection (block bench ota, plan share 54 dB) was met at
typ, slow and fast (54.6 to 55.5 dB) but missed at three crossings: 50.5 dB at slow_hot, 53.7 at
fast_low, 53.6 at fast_wcs (`signoff sim ... ota --samples 0 --schematic`, commit 7a88a75).
**Cause (measured).** A scratch .ac deck at slow_hot with each PMOS group on its own supply and the
loop opened at INN: above about 5 kHz VDD reaches VOTA flat at -26 dB, in phase. O1 (M7's gate) and G1
(the mirror's diode) follow VDD; the cascodes M3C and M4C pass 1/(gm_c ro_c) of that to their sources,
so F1 and F2 both move about -27 dB with VDD. F2's motion drives a current through Cc into the loop and
F1's has no such path, so the error is differential, about (gds_c/gm_c) 2 pi f Cc / gm1 at the input,
rising 20 dB a decade. The cascodes keep only ~0.32 V of Vds at 1.08 V, and low supply and heat cut
their gain: hence the three crossings. M7's gds is not it (M7 at l = 2u gave 50.1 dB). Longer
cascodes (l = 4u) won only 0.7 dB (doc/attempts/ota-psrr-crossings-1.md).
**Fix.** XCX, a 5.25 pF cap_cmim from F1 to VSS, draws from F1 0.7 of the current that Cc draws from F2,
and the mirror cancels it (at Cc's full 7.5 pF the F1 pole cost the OTA loop its PM: 59.98 deg at
fast_cold). F1 loaded broke the mirror's cancellation of the sink bias's noise (noise at typ 69.1
uVrms, MPN 25 to 32 uV alone), so XCBN, 5.25 pF from VBN to VSS, filters it
(doc/attempts/ota-psrr-crossings-2.md, -3.md). Runs (`--samples 0 --schematic`, scratch clone of
7a88a75): ota psrr_db 58.1 / 60.2 / 60.3 dB at slow_hot / fast_low / fast_wcs, 61.7 / 63.2 / 61.7 at
typ / slow / fast; A0 and current unchanged (73.2 / 74.6 / 71.0 dB, 28.4 uA); the OTA's PM in its
loop 63.0 to 63.4 deg (about 67 before), 60.5 deg at fast_cold in the pm bench; kick vota_err_mv and
unkicked_mv 0.015 mV or less; noise 65.2 uVrms at typ and 76.5 at fast; row 5 at slow_hot 63.2 dB
(52.9).
