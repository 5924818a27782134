# Kick bench: the delivered-kick check measured the buffer, not the switch

**Failure.** The first check took the kicked reference's deepest dip within 20 ns of the kick against
the ideal charge-sharing step (V_old - V_new) x 4 pF / 24 pF, and failed the run under 90%. With the
stand-in buffers of the bench's own try-out (ideal 1 mS transconductors) it failed VRMID at slow with
83 to 87%, and doubling the bench switches (80/0.13 N, 160/0.13 P) did not help.
**Cause.** The dip is the switch's charge transfer minus what the buffer already returned: a fast
buffer or a switch time constant of a few ns both lower it, so the check judged the buffer's speed.
**Fix.** The bench now writes the DAC cap's top plate, and the check asks that the plate has covered
90% of the way from where it stood to the reference it is switched onto within 20 ns of the kick: the
switch alone. A weak switch (30 ns) still fails (pytest `test_short_kick_fails_the_run`); the real
circuit's kicks cover 97% or more at every corner (signoff run).
