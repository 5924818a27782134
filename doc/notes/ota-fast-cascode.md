# OTA: the NMOS cascode mirror leaves saturation at fast

**Failure.** ketref_ota's first stage loads the PMOS pair with a wide-swing NMOS cascode
mirror. At fast (ff, 1.32 V, 95 C) the cascodes M3C/M4C sit at Vds = 0.035 V against a Vdsat
of 0.15 V, and A0 falls from 70.4 dB (typ) and 73.0 dB (slow) to 55.4 dB (loop bench with
the ladder, break at INN). The systematic offset stays small (+0.05 mV at fast), because M6
is sized so that the first-stage output rests at the mirror diode's voltage.

**Cause.** The mirror diode sets the first-stage nodes at Vgs(M3), and the cascode needs
Vdsat(M3) + Vdsat(M3C) below that. In moderate inversion, Vgs - Vdsat of sg13_lv_nmos is about
its threshold: ~0.15 V at typ, ~0.06 V at ff, 95 C. The nodes cannot be raised without
moving M6's gate with them, because M6 must rest at the mirror's Vgs to keep the pair's drains
balanced (a 0.1 V imbalance is ~0.2 mV of offset). Giving up the cascode does not help:
sg13_lv_nmos has gm/gds of 20 to 70 at 0.1 to 0.8 V of Vds, so a plain NMOS mirror gives a
first stage of ~38 dB at every corner.

**Earlier attempt.** Mirror and M6 in weak inversion (gm/Id ~ 20, for second-stage gain
into the 50 kOhm ladder): the cascodes were already in triode at typ (Vds 0.09 V) and A0 was
64 dB. Other cascode-bias generators (a single diode of other size, a two-device stack) only
trade typ against fast.

**Fix, not yet applied (needs the lead: it changes the plan's topology).** A folded-cascode
first stage: the pair folds into NMOS sinks at ~0.2 V, NMOS cascodes lift the output to
~0.7 V, a PMOS mirror loads it. Its output then sits near VDD - Vsg, which suits a PMOS
second stage (the gm device at 0.28 V of Vsd at slow, in weak inversion), or an NMOS
source follower in front of M6 to keep the NMOS second stage (one more pole, ~2.5 uA). Both
keep every NMOS at >= 0.2 V of Vds, where its gds is tolerable.
