# Model settling within 15% of the transistors, attempt 4: the output mirror's pole at its own current

Starting point (the circuit of 6845a32, bufh's LCMFB resistors at 215 um, build/layout/ rebuilt from
HEAD): attempt 3's model unchanged, `signoff sim signoff/ketref.toml model --corner C --samples 0 --out
build/h5/base_C`: settle_err_pct = 24.18 (typ), 21.35 (slow), 43.55 (fast); VRMID and VRLOW within
10.8%, VRHIGH 19 to 44% early (the M -> H and L -> H kicks), the model faster everywhere.
Seen: a scratch bench (bufh extracted at typ, OUT held at 0.8 V, INP stepped by +-33 and +-67 mV and
returned with 20 ns) shows the transistors' output current turning on late (7.8 uA at 4 ns against the
model's 28.6 uA for +67 mV), then above the OUT-held DC curve at 10 to 20 ns (59 uA against 49.5 uA).
Tried: (a) both poles looked up at the current each state carries (the table's pole at the error where
the curve gives that current), not at the input error; (b) only the last pole PB so, the first PA still
at the input error: PB is the output mirror's node (its diode's gm follows its own current), PA the
pair's load. Both keep every table of attempt 3; the model refuses a curve that does not rise.
Runs: (a) and (b) first on the runs above with the model recompiled (scratch), then (b) through
signoff: `signoff sim signoff/ketref.toml model --corner C --samples 0 --out build/h5/a4_C`.
Figures: (a) 54.3 at typ (VRHIGH 43 ns against 95 ns: the late turn-on now matches, but the overshoot
that sets the transistors' time is gone), not kept. (b) settle_err_pct = 20.97 (typ), 6.97 (slow),
17.66 (fast): VRHIGH 21.0 and 20.6% (typ), 2.4 and 4.8% (slow), 16.8 and 17.6% (fast), all still early;
VRMID within 5.6%, VRLOW within 12.2%. Kept (every corner better than attempt 3); the row is met at
slow only.
Not met: the transistors' current above the DC curve at 10 to 20 ns (the transconductance at large
input error rises 1.5x from DC to 10 MHz, gm.sp), which makes VRHIGH's overshoot 0.6 mV against the
model's 0.3 mV at typ; a two-pole-one-zero fit of bufh's Gm beyond +-37.5 mV is still 10 to 38% rms.
