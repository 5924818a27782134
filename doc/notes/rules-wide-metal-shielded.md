# rules.py: the wide-metal spacing, measured as the kit's deck codes it, flags nothing

**Failure.** The first layout/rules.py measured M1.e/f, Mn.e/f and TM2.bR as the kit's KLayout deck
writes them: keep the lines wider than w (shrink by w/2, grow back), then
`lines.separation_check(wide, space, min_projection = run + 1 nm)`. Two 1 um wide Metal2 lines 5 um
long at 0.23 um passed (m2_e_violations = 0, `python3 -m pytest -q tests/test_rules.py`, case
test_wide_metal2_at_023um_fails), and so did 0.21 um on Metal1 and 0.5 um between two 11 um lines.

**Cause.** Each wide line is also in the first layer, where its own copy lies on it and shields it,
so no pair across the gap is ever measured (KLayout 0.30: the same check with `shielded = False`
gives 2 pairs, the layer's own space check 1). The kit's deck has the same fault:
`python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=tests/cases/m2_023um.gds
--table=metaln --table=metal1 --no_density --mp=1` reports no violation, in deep and in flat mode,
while its LU.b on tests/cases/lu_b_21um.gds fails as it should. So the sign-off DRC, which runs that
deck, does not check the wide-metal spacing rules at all, and layout/rules.py is the project's only
check of them.

**Fix.** rules.py takes the layer's own space check over the run (which handles shielding within one
layer) and keeps a pair when one of its edges runs along a wide line for at least the run. The cases
now hold: 0.23 um fails, 0.24 um passes, a 0.39 um pair and a 1 um run pass, a wide line beside a
narrow one fails, a 0.8 um wide bump on a narrow line passes.
