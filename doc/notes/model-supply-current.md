# Model: the supply current left out the test mux (mended)

**Failure.** The model bench's idle supply current stood 13.7 uA below the transistors' at typ: idd_tr_ua
250.49 against idd_model_ua 236.79 (`signoff sim signoff/ketref.toml model --corner typ --samples 0 --out
build/h/model_typ0`, the circuit of 9f261b5; its model figure taken again with the model of 9f261b5 on
that run's parameters). The datasheet said so ("the test mux's followers, about 13 uA with their bias,
are not in it").

**Cause.** rtl/ketref_model.sv summed IQ_BIAS, IQ_OTA, IQ_H, IQ_M, IQ_L and the ladder's current. The
test mux's followers that hold the off middle nodes (DR18: two NMOS-input ones of 2.5 uA, one
PMOS-input one of 3.5 uA) and IBT, ketref_bias's fifth 5 uA output into their bias diode, were in
none of them: IQ_BIAS is the bias block bench's own_ua, its supply current less what its ports source
(IBH, IBM, IBT), and no bench gave the mux's current to the model. The load swap's sinks (41 and 31 nA
at typ, drawn from VRHIGH and VRMID, which their followers source from VDD) were missing as well.

**Fix.** A parameter IQ_TMUX in the model's sum (scaled with IBIAS like the others), taken from the
mux's block bench (benches/blocks/tmux.sp) in normal mode: its supply current idd_normal, IBT included,
plus iref_normal, the current it draws from the references (a new line of that bench's block.txt). As
for the followers (design note "Model: the followers' tables taken at 5 uA while the chip's bias gives
them more"), the bench runs at the IBT that ketref_bias gives: benches/model/bias.sp now loads IBT with
the mux itself in normal mode (its diode and followers, instead of a 0.55 V source) and measures it
(5.057 uA at typ, 4.94 at slow), and the model bench sets the mux bench's IBT to it. Figures, `signoff
sim signoff/ketref.toml model --corner C --samples 0 --out build/h/model_C1`:

| corner | IBT (uA) | IQ_TMUX (uA) | idd_tr_ua | idd_model_ua | settle_err_pct |
|---|---|---|---|---|---|
| typ | 5.057 | 13.11 | 250.49 | 249.90 | 11.58 |
| slow | 4.94 | 11.32 | 225.14 | 225.08 | 14.49 |
| fast | 5.137 | 15.06 | 271.35 | 270.38 | 5.80 |

Without IQ_TMUX the same runs' model would stand 13.7, 11.4 and 16.0 uA low (idd_model_ua less IQ_TMUX;
at typ the model of 9f261b5 on build/h/model_typ0's parameters gave 236.79 uA). settle_err_pct is
unchanged (before: 11.58 in build/h/model_typ0, 14.49 and 5.80 in the modes' run): the mux's bias moves only its switches' figures a little. The
model is now 0.59, 0.06 and 0.97 uA low. What is left is not traced; a likely share is the OTA's, whose
block bench takes an ideal 5 uA while ketref_bias gives IOTA 4.98 to 5.10 uA at typ and 5.04 to 5.13 uA at
fast over its port's range (the bias block bench), 0.3 to 0.7 uA of the OTA's 28 uA at fast. The typ
defaults of rtl/ketref_model.sv, IQ_TMUX among them, come from the typ run (tools/model_defaults.py).
