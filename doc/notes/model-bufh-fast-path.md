# Model: bufh's transconductance rises with frequency at large input error (found and modelled)

**Failure.** After attempt 4 the model's VRHIGH settled 17 to 21% early at typ and fast (model bench,
build/h5/a4_C): its overshoot after a 67 mV kick was 0.3 mV against the transistors' 0.6 mV at typ.
**Cause.** bufh's Gm with OUT held (benches/model/gm.sp) rises above its DC value at |e| >= 37.5 mV, up
to 2.6x near 20 MHz at typ: a fast path around whatever limits its DC current at large error. Two
poles only fall, so the model's Gm(e) missed it (two-pole fit 12 to 49% rms off there).
**Fix tried.** A fast path ahead of the poles, X(e) - lowpass_PX(X(e)), X the integral of the fitted
excess gx(e), used where two poles miss by more than 10% and |Gm| rises by more than the fit's error
(doc/attempts/model-5.md): typ 20.97 -> 11.05, fast 17.66 -> 14.52, but slow 6.97 -> 12.85 (VRHIGH
late: the model's high-pass undershoots as the error falls back). Kept, since the row (15%) holds at
every corner. Open: why the excess measured at a held error overstates the recovery at slow (12.85,
from 6.97); fast keeps the least margin (14.52 against 15). A step bench with OUT held and INP stepped
would show the large-signal excess directly.
