# Model: VRMID's overshoot depends on the kick's sign (mended for bufm and bufl, not bufh)

**Failure.** With fixed mirror poles the model gave VRMID the same overshoot (0.4 mV) for a kick up
and down; the transistors gave 0.1 mV when VRMID sinks and 0.25 mV when it sources, so one sign left
the band again and the other did not.
**Cause.** The class-AB stage's mirror nodes carry more or less current away from rest, and their
poles move with it: bufm's first pole falls from 42 to 25 MHz at +25 mV of input error and rises at
-25 mV (benches/model/gm.sp, Gm at each point of the curve with OUT held).
**Fix.** The poles PA(e) and PB(e) are tables on the curve's 12.5 mV grid, looked up at the input error
each step. VRMID within 6.3% at every corner. For bufh the two-pole fit fails beyond 25 mV of error
(20 to 40% rms) and moving poles remove the overshoot that its block bench shows; VRHIGH stays 17 to
44% off at every corner (doc/attempts/model-3.md).
