# Buffer layout: tie rings built from abutting ptap1 rows failed at the corners

**Failure.** The first ketref_bufl drew each guard ring as four ptap1 (ntap1) rows whose ends abut.
`signoff run signoff/ketref_bufl.toml --only drc,lvs,pex` failed DRC with 28 Cnt.b errors (Min. Cont
space 0.18 um), all at the ring corners. With a 0.3 um gap between the rows, the next run failed
pSD.b (Min. pSD space or notch 0.31 um) four times, one at each corner of the ptap ring.
**Cause.** ptap1 and ntap1 fill their whole box with contacts from 0.21 um inside its ends, so two
rows that meet put contacts about 0.1 um apart across the joint. A gap cures that, but ptap1's pSD
only overlaps its Activ by 0.03 um, leaving a 0.24 um notch in the pSD.
**Fix.** draw.ring stops the side rows 0.3 um short of the top and bottom rows, draws Metal1 over the
whole ring, and on a ptap ring draws pSD over each side including the gap. The same run then passed
DRC with no violation (ntap rings need no such pSD: their NWell is one rectangle over the ring).
