# Core layout: the ladder's foot lead alone is over the 20 uV of DR15

**Failure.** `make layout` prints the path of the ladder's foot BOT to the core's edge and its drop at
16 uA. The core adds no strap of its own (the ladder sits on the core's bottom edge, where BOT's lead
ends 2 um from the VSS pin), yet the drop is 93.6 uV with the kit's typical resistances and 186.1 uV
with its high-end ones, against under 20 uV.
**Cause.** The lead inside ketref_ladder (layout/ketref_ladder.py): a 2 um Metal1 drop of 8.23 sq
(0.91 Ohm at 0.110 Ohm/sq), a via stack of 2 x 2 Via1 and 2 x 2 Via2 cuts (4.5 Ohm at 9 Ohm a cut,
the kit's magic/ihp-sg13g2-extract.tech and parasitics/itf/sg13g2_typ.itf agree) and a 1 um Metal3
lead of 5.05 sq (0.44 Ohm). The vias are three quarters of it; the metal alone is 21.6 uV.
**Fix.** layout/ketref_ladder.py takes BOT (and TOP, its twin, so both halves keep equal leads) up
to Metal3 at once through a 6 um wide Metal1 pad under the bar's end stripe and a 13 x 6 via array
(78 cuts a level), then a 6 um Metal3 lead to the edge. The core's script counts every cut in that pad.
`make layout` now prints 0.598 Ohm and 9.6 uV at 16 uA with the typical resistances, 0.946 Ohm and
15.1 uV with the high-end ones (commit of this note).
