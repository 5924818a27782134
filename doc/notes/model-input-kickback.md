# Model: VRLOW's overshoot twice the block bench's in the whole circuit (mended)

**Failure.** With Gm(s) and the curve from the buffer block bench, the model settled VRLOW's kicks
30% early at typ: the transistors overshot 0.5 mV after a 33 mV kick (1.15 mV after 67 mV), the model
0.07 (0.3) mV, so the transistors left the 0.2 mV band a second time and the model did not. The bufl
block bench itself overshoots 0.475 mV for 67 mV.
**Cause.** The block bench drives INP from an ideal source; on the chip INP hangs on the tap switch
(5.5 kOhm for bufl at typ). The pair couples the kick on INN (OUT) onto INP, and the tap switch drains
it with its own RC: a lag inside the follower's response. The block bench with 5.5 kOhm in series
with INP (a scratch run) gives 1.13 mV, as the whole circuit.
**Fix.** The model's input node: C_IN (INP's own capacitance, the mux's at INx, the wire estimate) and
C_CPL (the pair's coupling of INN onto INP), both from .ac runs of the model bench (benches/model/gm.sp,
passives.sp), drained through R_TAP. VRLOW's kicks went to within 10.8% at typ, slow and fast.
