# Wake-up: small copies of another W or L carried the wrong share

**Failure.** The first comparisons of the new wake-up (ketref_ota) used small copies: a 1.2u/8u copy of
the sink diode MNB (8u/8u, W/L share 0.15) and 1u/4u copies of the feeds. At typ the op of the OTA's
block bench put VBN 21 mV and VBC 70 mV above the old circuit's, the boosts feeding the diodes at rest
(`signoff sim signoff/ketref.toml ota --corner typ,slow,fast --samples 0 --schematic`: iq 39.4 uA at typ
against 28.4). With stacks in their place, a 1u/2u NMOS copy of the reference with 0.9 V across carried
1.6 times its twin with 0.2 V across (op at typ), and at l = 8u still 1.4 times at fast, 95 C. At ss,
-40 C a 0.5u/0.5u NMOS meant to copy a 0.5u/4u diode x 8 carried almost nothing: VBN's boost never
started, and VBN took ~3 us to reach its level (pd at slow_bcs).

**Cause.** In weak inversion a few mV of threshold move the current by tens of per cent, and the kit's
threshold depends on W and L (narrow and short devices higher), and at short L on Vds.

**Fix.** Every comparison and mirror is between devices of one W and L: a small copy is a series stack
of the original's own unit (n units in series carry 1/n of one), a reference current a stack of the
feed's own PMOS unit, a gain a count of equal units; the NMOS reference and its copies are l = 8u; every
comparison keeps a margin of 2 at rest (1/8 of a feed against 1/4 of its diode). The op at typ then puts
VBN, VBC and SNC within 1 mV of the old circuit's and every boost output below 0.1 nA.
