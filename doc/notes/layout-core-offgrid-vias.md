# Core layout: supply via arrays off the 5 nm grid

**Failure.** The first ketref_core (layout/ketref_core.py, three leaves, bufh not drawn) failed DRC in
`signoff run` of a scratch configuration of the core without bufh (`--only drc,lvs,pex`): 1296 Via3,
1080 Via4, 24 Metal4 and 4 Metal5 shapes "Offgrid (All features are on a drawing grid of 5 nm)".
LVS already matched.
**Cause.** The supply straps stood at fractions of the left column's width (a quarter and three
quarters in), and the via arrays on the rails at fractions of each rail's length: their edges and the
via_stack PCells' centres fell between grid points.
**Fix.** Every strap edge and via array centre computed in the script is snapped to 10 nm (the
via_stack PCell's cuts sit at multiples of 5 nm from its centre). The same run then passed DRC with no
violation, and `python3 layout/rules.py build/layout/ketref_core.gds ketref_core` gave zero everywhere.
