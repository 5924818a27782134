# Ladder layout: a via array's Metal2 pad under the minimum area

**Failure.** The first ketref_ladder took VSS up from the guard ring to Metal3 through the kit's
via_stack PCell with 2 x 1 cuts. `signoff run signoff/ketref_ladder.toml --only drc,lvs,pex` failed
DRC with two M2.d errors (Min. Metal2 area 0.144 um2), one under each VSS lead.

**Cause.** via_stack draws each intermediate metal as a pad just around its cuts: one row of two
cuts gives a Metal2 pad of 0.70 x 0.20 um, 0.140 um2.

**Fix.** Every via array in the ladder has two rows (2 x 2 to Metal3, 3 x 2 under the straps); the
guard ring is 1.2 um wide to hold them. The same run then passed DRC with no violation. Also met on
the way: via_stack takes its column and row counts as integers, not as strings like the other
PCells' parameters (a string stops it with a TypeError inside the PCell), so draw.pcell, which turns
every parameter into a string, can't place it.
