# OTA: the NMOS cascode mirror leaves saturation at fast

**Failure.** ketref_ota's first stage loaded the PMOS pair with a wide-swing NMOS cascode
mirror. At fast (ff, 1.32 V, 95 C) the cascodes M3C/M4C sat at Vds = 0.035 V against a Vdsat
of 0.15 V, and A0 fell from 70.4 dB (typ) and 73.0 dB (slow) to 55.4 dB (loop bench with
the ladder, break at INN). At fast_low (ff, 1.08 V, 95 C) the dc bench's print read M3C at
-0.112 V of headroom and the pm bench a loop gain of 49.0 dB (A0 55 dB).

**Cause.** The mirror diode sets the first-stage nodes at Vgs(M3), and the cascode needs
Vdsat(M3) + Vdsat(M3C) below that. In moderate inversion, Vgs - Vdsat of sg13_lv_nmos is about
its threshold: ~0.15 V at typ, ~0.06 V at ff, 95 C. The nodes cannot be raised without
moving M6's gate with them, because M6 must rest at the mirror's Vgs to keep the pair's drains
balanced. Giving up the cascode does not help: sg13_lv_nmos has gm/gds of 20 to 70 at 0.1 to
0.8 V of Vds, so a plain NMOS mirror gives a first stage of ~38 dB at every corner.

**Earlier attempt.** Mirror and M6 in weak inversion: the cascodes were already in triode at
typ (Vds 0.09 V) and A0 was 64 dB. Other cascode-bias generators only traded typ against fast.

**Fix (applied, the plan's folded cascode).** The pair folds into NMOS sinks (8u/8u units,
10 uA each) whose drains F1/F2 the NMOS cascodes hold at 2.5 uA x 104 kOhm ~0.25 V: the
cascode gate comes from a diode of the cascodes' size standing on an rppd, so the sinks' Vds
is an I x R that no threshold moves (0.25 V at ff, 95 C, 1.08 V). The cascodes drive a plain
PMOS mirror (20u/4u units) and a PMOS second stage of six mirror units. A PMOS cascode on the
mirror was tried and dropped: at ff, 95 C the mirror's Vsg is 0.38 V with Vdsat 0.18 V, which
leaves a PMOS cascode (Vdsat 0.14 V) at -0.02 V. Every OTA device now keeps Vds > Vdsat at
all ten crossings (scratch operating-point dump of every device), the headroom bench reads the
cascode M3C at +0.36 V at fast_low, and the systematic offset V(MID) - V(VBG) is within
+-0.03 mV at all ten crossings. A0 is 66.7 dB at fast_low and 70.8 dB at typ (pm bench loop
gain + 6 dB): the plan's 70 dB at fast and its crossings is still missed (doc/attempts/).
Runs: `signoff sim signoff/ketref.toml pm --corner fast --at vdd=1.08 --samples 0` and the
other crossings, listed in the hand-back report.
