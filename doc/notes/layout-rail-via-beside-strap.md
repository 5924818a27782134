# Buffer layout: ring-to-rail vias beside the supply straps broke Metal2 and Via2 rules

**Failure.** In the first ketref_bufl, via stacks every 4 um took each tie ring up to its Metal3 rail,
at the same height where the devices' supply straps land. `signoff run signoff/ketref_bufl.toml
--only drc,lvs,pex` failed DRC with 11 M2.b (Min. Metal2 space or notch 0.21 um), 4 V2.a (Via2 width
0.19 um) and 4 V2.b (Via2 space 0.22 um) errors, all on the VDD and VSS rails.
**Cause.** Where a ring via fell within a few tenths of a strap, the two pads of one net left a notch
under 0.21 um, and two Via2 cuts overlapped into one of the wrong size. Shapes of one net get no
exemption from either rule.
**Fix.** The cell scripts place the ring vias on a 2 um pitch only where no Metal2 strap crosses the
rail within 0.8 um. DRC then passed.
