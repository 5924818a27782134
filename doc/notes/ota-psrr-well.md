# OTA: supply rejection lost through the input pair's well

**Failure.** With the input pair's n-well on VDD, the OTA's input-referred PSRR was 53.9 dB
at 100 kHz (typ, closed loop with the ladder, VBG through 10 kOhm, Cf = 10 pF), against
>= 54 dB to 100 kHz. It did not move when the Miller capacitor was changed (5 to 6 pF), so
the loop's gain at 100 kHz was not what limited it.

**Cause.** The pair is large (128u/4u each, weak inversion) and its gate-to-well capacitance
couples VDD straight into INP, which sees only the 10 kOhm source and Cf: a capacitive
divider that rises 20 dB per decade (79 dB at 10 kHz, 54 dB at 100 kHz).

**Fix.** The pair sits in its own n-well tied to its common source TL, which follows the
input, not VDD. PSRR is now 67.9 dB at 100 kHz (typ), 66.7 dB (slow), 67.8 dB (fast), and the
missing body effect gives the tail 0.23 V of Vds at slow instead of 0.20 V. A larger Cf also
helps (58.7 dB at 100 kHz with 50 pF and the well on VDD); the top's Cf should not go below
10 pF.
