# Wake-up: aids that are off at rest leaked at fast, 95 C

**Failure.** Outputs that are zero at rest by design drew current at fast (ff, 1.32 V, 95 C; op of the
OTA's block bench): the slew aid's extra sinks, 48 units copying a 0.5u/1u diode whose gate XSA's triode
leaves at 58 mV, leaked 0.94 uA each into F1 and F2; VBN's boost (a 0.5u/1u mirror x 8) 0.22 uA into
VBN, with MNB then at 1.29 uA for 1.15; and O1 holds copied from the boosts (20 PMOS units each) 35 to
41 nA into O1, which moved the OTA's offset to -0.67 mV (block bench ota at fast; the plan asks 0.3).

**Cause.** At ff, 95 C the kit's lv NMOS leaks nA per unit with its gate a few tens of mV above VSS, the
level at which a device in triode rests when it carries a reference; a mirror of gain 8 to 48 multiplies
it, and O1 is the first stage's high-impedance output.

**Fix.** Every diode whose copies must be off at rest is a long device (W/L 1/8 or 1/4), far above its
rest voltage when on, and its copies are of the same W and L; where a gain follows, a dead band: a
PMOS stack current of 0.14 to 0.156 uA against the NMOS copy holds the next PMOS diode at VDD at rest
(XRNB, XRAB), and the slew aid's extra sinks hang on a second stage (XPA2, XDA2) at l = 2u. O1's hold is
one switch (XSO1, 1u/0.5u) on HG, which rests near VDD, not a current mirror. At fast the extra sinks
leak 0.12 uA each (about 1% of the sinks' 10.8 uA, equal on F1 and F2) and XSO1 3.4 nA; the OTA's block
bench gives offset -0.108 mV, A0 70.65 dB, PM 61.7 deg at fast and iq 29.69 uA at typ
(`signoff sim signoff/ketref.toml ota --corner typ,slow,fast --samples 0 --schematic`).

**Left.** A0 at fast is 70.66 dB against 71.41 before the wake-up changed (69.17 against 69.84 at
fast_low, pending `ota-a0-fast-low`). 0.42 dB of it was never the OTA's own: the old boost's extra VBN
diode unit XMNBX, off with its gate at VSS, leaked ~40 nA out of VBN at 95 C and ran the sinks 3.5%
below their current (the old OTA with XMNBX removed: 70.99 dB, block bench ota at fast in a scratch
deck); the remaining ~0.3 dB is the aids' leakage at rest, the extra sinks' 0.12 uA above all.
