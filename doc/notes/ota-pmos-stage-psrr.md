# OTA: supply rejection of the PMOS second stage

**Failure.** The first folded-cascode OTA kept the Miller capacitor from the first-stage output
O1 to OUT, with a PMOS second stage M7. The psrr bench gave 28.9 dB (typ), 28.6 dB (fast),
28.4 dB (fast_low), 29.6 dB (slow) against row 5's 40 dB; VOTA alone carried -23 dB of VDD at
100 kHz, rising 20 dB per decade from ~100 Hz.

**Cause.** Above the OTA's dominant pole the Miller capacitor ties O1 to OUT, so M7's gate
stops following its source VDD: VDD appears as M7's Vsg and drives gm7 x vdd into the ladder,
checked only by the loop gain (20 dB at 100 kHz). The old NMOS second stage had its source on VSS.

**Fix.** Compensation through the cascode: Cc runs from OUT into F2, the source of the NMOS
cascode M4C, and O1 carries no capacitor to OUT. O1 then follows VDD through M7's gate
capacitance. psrr_db is now 54.3 (slow_hot) to 71.5 dB (fast) over the ten crossings, with the VBC
filter of "OTA: noise of the folded first stage" in place.

**Second failure, from the fix.** With 2.5 uA in each cascode branch, the pm bench read PM 76 deg
but a gain margin of only 5 dB (a complex pole pair near 3 MHz, wn ~ sqrt(gm_c gm7 / (C_O1 C_L))),
and VOTA rang at ~4 MHz after every DAC kick: vota_err_mv 0.080 at typ, against 0.007 for the
old OTA (kick bench, typ). A series resistor with Cc made it worse (PM -8 deg); a smaller M7
(less O1 capacitance) raised PM but lowered the gain margin. **Fix.** 5 uA per cascode branch
(sinks 4 units, mirror 2 units, M7 still six mirror units): gain margin 9 dB, vota_err_mv 0.028 at
typ. It costs 5 uA and 6 dB of first-stage gain (the mirror's gds doubles), see doc/attempts/.
