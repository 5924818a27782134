# Model: VRHIGH settles twice as late in the model once Cdec is split (open)

**Failure.** VRHIGH's Cdec was split for DR23: 10 pF straight on VRHIGH and 10 pF behind 1.16 kOhm. The
model holds the split (CDIR_H, stepped by backward Euler) and its bench reads the direct part
(XCdhd). The model bench on the branch dr23 (the split with today's buffers) then gave settle_err_pct
40.9 / 22.8 / 111.3 % at typ / slow / fast against 15. Runs: `signoff sim signoff/ketref.toml model
--corner C --samples 0 --out build/lead/m_C` on a0a739d. The other kicks agree within 6%, as before. The
misses:
- VRHIGH after the kick from VRLOW: 116.8 ns in the model against 55.3 ns in the transistors at fast;
- VRHIGH after the kick from VRMID: 98.8 against 84.9 ns.

The same bench on the class-AB buffers (branch cab) gives no figure at all. Its two-pole transconductance
fit fails at some input errors even on a grid widened to 30 kHz. bufl's coupling of INN onto INP is no
longer a capacitance, and its offset (-1.8 mV at fast) took the shifted curve past the sweep.
**Cause (not proven by a run).** With capacitance tied to VRHIGH, the dip (about 116 mV) stays on OUT
until bufh has restored it. bufh then works past the model's table, which stops at +-100 mV of error and
clamps beyond it. Behind the old 0.33 kOhm, Cdec took the charge back within 6.6 ns. The fast path that
was fitted to bufh's old load (design note "Model: bufh's transconductance rises with frequency at large input error") no longer matches what the new load
asks of it.
**Fix (to do, with the class-AB buffers).** Widen the curve table past the dip (+-150 mV: the block
bench's sweep and the model's NPT). Refit the followers' transconductance with a form that holds a
boost's slow path, and take INP's coupling from the pair that drives it. Then land the split and the
class-AB buffers together, since the model must follow both.
