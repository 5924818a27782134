# Buffer layout: ketref_bufm's straps of the two rows met in the channel

**Failure.** ketref_bufm, drawn as ketref_bufl with its own rows, stopped in its own check
(draw.Wires.check, run by `klayout -zz -r layout/ketref_core.py -rd cells=ketref_bufm`) with nine
reports of two nets' pads and straps closer than the Metal2 or Metal3 spacing, D2 against CM
among them.
**Cause.** An NMOS strap rising to track k and a PMOS strap coming down to track j overlap in height
when j <= k; at the same x they short. With the tracks in no particular order, many pairs could.
**Fix.** The tracks go bottom up: nets of the NMOS row only, the nets both rows share, nets of the
PMOS row only, which leaves only the shared nets able to meet (3 reports with the rows aligned); the
PMOS row then moves 1.6 um right (XP in the script; 1.6 to 1.8 um all leave none). DRC and LVS
(26 devices and 6 ports) then passed.
