# Model: bufh's output current turns on later than its two poles at the input error allow (partly mended)

**Failure.** With both poles looked up at the input error, the model's VRHIGH recovered 10 to 25% of
the kick faster than the transistors in the first 10 ns and settled 19 to 44% early (model bench,
typ, slow, fast, build/h5/base_C).
**Cause.** The pole that attempt 3 took at the input error belongs to bufh's PMOS mirror node (diode
M7 on G7, M5 x3): its gm follows the current the node carries, not the error. After a kick the
error is large at once while the node still carries its quiescent current, so the node charges slowly
at first; with OUT held and INP stepped by +67 mV the transistors give 7.8 uA at 4 ns, the model 28.6 uA.
**Fix.** The last pole PB is looked up at the current it carries (the table's pole at the error where
the curve gives that current); the first pole PA, the pair's load, stays at the error. settle_err_pct
went from 24.18, 21.35, 43.55 to 20.97, 6.97, 17.66 (typ, slow, fast; build/h5/a4_C). VRHIGH is still
17 to 21% early at typ and fast: its current above the DC curve at large error is not modelled
(doc/attempts/model-4.md).
