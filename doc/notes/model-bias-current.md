# Model: the followers' tables taken at 5 uA while the chip's bias gives them more (mended)

**Failure.** After the test-mux change of 42cfa3d the model bench missed its row at fast: settle_err_pct
16.23 (`signoff sim signoff/ketref.toml model --corner fast --samples 0 --out build/hE/base_fast`), the
model's VRLOW 16.2% late after VRHIGH -> VRLOW (72.6 ns against 62.4 ns) and 13.7% late after VRMID ->
VRLOW; it had been 14.5% late before the change.
**Cause.** Every figure of a follower (its curve, Gm(e, s), offset, quiescent current) came from benches
that feed its IB an ideal 5 uA; on the chip ketref_bias feeds it, and at fast its mirrors give 5.137 uA
(bufh, bufm) and 5.160 uA (bufl) with 5 uA into IBIAS. bufl's settling is steep in its bias at fast:
scratch decks of bufl extracted with the block bench's kick (build/hE/scr_env) settle in 71.1 ns at
5.00 uA, 63.9 ns at 5.16 uA from an ideal source and 63.9 ns from ketref_bias itself (so the bias's
current, not its node's capacitance: 100 fF more on IB moved nothing). The mux's change had moved the
transistors' time by 1 ns only; the model was already late there for this reason.
**Fix.** The model bench first runs benches/model/bias.sp (ketref_bias with 5 uA into IBIAS, the three
followers at rest on its ports; each current the mean of the last microsecond of a transient) and then
runs each buffer block bench and benches/model/gm.sp with IB at that current. settle_err_pct, `signoff sim
signoff/ketref.toml model --corner C --samples 0 --out build/hE/final_C` (the circuit of df7b416): 11.58
(typ), 14.36 (slow), 5.80 (fast), from 11.54, 13.10, 16.19 (helper C's runs after 42cfa3d); the first runs
of the fix (build/hE/a6_C, the tree before the power-down commit) gave the same three figures. At slow the bias gives bufh 4.94 uA
and its VRHIGH, already late there (doc/attempts/model-5.md), goes from 12.9 to 14.4% late: the margin
is now at slow. The typ defaults of rtl/ketref_model.sv come from the typ run (tools/model_defaults.py).
