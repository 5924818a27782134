# Buffer layout: the rppd chain's pSD too close to the guard ring's

**Failure.** The first ketref_bufl placed its first rppd bar 0.5 um inside the ptap ring. `signoff
run signoff/ketref_bufl.toml --only drc,lvs,pex` failed DRC with pSD.b (Min. pSD space or notch
0.31 um) and EXTB.c (Min. EXTBlock space to pSD 0.31 um) along that bar.
**Cause.** The rppd PCell's pSD and EXTBlock reach 0.18 um beyond its poly at the sides and 0.61 um
beyond it at the ends, and ptap1's pSD 0.03 um beyond its Activ: 0.29 um were left.
**Fix.** The chain starts 1.0 um inside the ring (0.79 um between the pSD edges). DRC then passed.
