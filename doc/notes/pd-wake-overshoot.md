# Power-down: the references overshot by up to 0.36 V on waking

**Failure.** The first wake-up (EN rising, bench pd at typ, build/hA/pd2) took VOTA to 1.15 V and
VRHIGH 343 mV, VRMID 256 mV, VRLOW 172 mV over their settled values for ~0.5 us (DR16's failing case),
with a start-up boost made of plain extra current (4 units of MPN into VBN, 2 of MPC into VBC, BST
~0.8 us) and O1 held at VDD only while EN was low.
**Cause.** Three, found in turn by printing VBN, VBC, G1, O1, F1 and F2 through the wake:
- the extra current overcharged VBN (sinks at ~3 times their current at the boost's end), and the
  sinks pulled O1 down through the cascode while the PMOS mirror was still off: O1 fell to 0.49 V and
  the second stage drove VOTA up faster than Cc could hold it;
- holding O1 at VDD through the boost as well was not enough: the mirror's gate G1 (~24 pF) stayed at
  ~1.0 V, since with VOTA at VSS the pair sends the whole tail into F1 and the sinks' 10.6 uA against the
  tail's 10 uA leave the mirror ~0.6 uA; O1, released, fell with nothing to pull it back (VOTA 1.15 V);
- VBC's extra current took it to 0.80 V for its 0.52 V, and its RC (~6 pF x 208 kOhm, ~1.5 us) then kept
  VOTA 1 to 2 mV low for microseconds.
**Fix.** (ketref_ota) BST lasts ~1.4 us and O1 is held at VDD through it (XSO2), so VOTA only starts once
the bias has settled. VBC's diode becomes a scaled copy of itself while BST is high (3 more MNC units onto
SNC, RNC/3 beside RNC, 3 units of MPC in): it charges 4 times faster and settles at its own voltage.
VBN gets 4 more units of current into 2 units of diode: the sinks run at 2.5 times their current through
the boost and while VBN relaxes (~0.5 us), which keeps the mirror alive as VOTA slews up from VSS. The
feeds go through NMOS switches on BST (doc/notes/pd-boost-op.md); the extra diodes are switched at their
gates. Bench pd (build/hA/fin_pd_*):
overshoot 5.4 to 27.0 mV and wake 4.32 to 5.70 us over typ, slow, fast and fast_low, both wakes and
both O1 starts (plan: 50 mV, 10 us).
