# Buffer layout: dummy gates floating, the channel's supply tracks cut short

**Failure.** After its first DRC fixes, `signoff run signoff/ketref_bufl.toml --only drc,lvs,pex`
failed LVS: 19 NMOS and 12 PMOS groups in the layout against 18 and 10 in the schematic, with two
unmatched nets, each holding the gates of dummies only.
**Cause.** A dummy's gate reaches the channel's VDD or VSS track, which joins its rail through the
straps at the cell's edges. draw.channel ran every net that is not a port only between its own
straps, so these two tracks stopped short of the edge straps and the dummy gates floated.
**Fix.** The cell scripts pass VDD and VSS to draw.channel with the ports, so both tracks run from
edge to edge. LVS then matched (30 devices and 6 ports) and the dummies dropped out as shorted.
