# Buffer layout: ketref_bufh's straps of the two rows met in the channel

**Failure.** The first ketref_bufh, with its PMOS row 1.6 um right as in ketref_bufm (XP), stopped
in its own check (draw.Wires.check, run by `klayout -zz -r layout/ketref_core.py -rd
cells=ketref_bufh`): the RBF bar's VDD strap against an A1 strap, and SBF against A2, on Metal2.
After the row was reordered (note "Buffer layout: ketref_bufh's D1 and D2 ran the width of the
cell"), A1 met VBN in the same way.

**Cause.** As in ketref_bufm: a strap of the NMOS row rising to track k and one of the PMOS row
coming down to track j <= k short when they land at the same x. Every net of bufh's PMOS row is also
on the NMOS row, so any pair of shared tracks can meet.

**Fix.** The shared tracks were put in an order where no such pair lands within a spacing, for the
PMOS row at XP 0.6 um and at 1.2 um (a search over orders by the cell script's own check, in a
scratch copy), and XP is 0.6 um. DRC and LVS (36 devices and 6 ports) then passed.
