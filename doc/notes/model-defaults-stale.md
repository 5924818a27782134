# Model: the shipped defaults predated the wake-up (mended)

**Failure.** The model's typ defaults in rtl/ketref_model.sv, which a chip's simulation at typ runs on,
were older than the wake-up in the netlists: T_WAKE 4.3233 us against the pd bench's wake_us 5.8319 us at
typ, IDD_PD 0.12497 uA against its idd_off_ua 0.15319 uA. The model at those defaults came back from
power-down 26% earlier than the circuit: within 0.2 mV 4.34 us after EN rose against the transistors'
5.83 us (benches/model/pd_tb.sv in Icarus with no parameter passed, measured by the model bench's
measure_power_down). A sequencer that starts converting in between passes with the model and
converts on references that are still more than 0.2 mV off. IQ_OTA was 4.4% low as well (28.37 against
29.69 uA).

**Cause.** The defaults were last written by tools/model_defaults.py from the model bench's typ run of
7f61ca2 (commit 4bc4de1), before ccf263f rebuilt the wake-up's aids in ketref_ota, and not since.
The model bench passes its own parameters at each corner and judged only the kick settling, so no row
compared the shipped defaults with anything.

**Fix.** At typ (tt, 1.2 V, 27 C) the model bench compares every default that tools/model_defaults.py
writes with its own run (tools/model_bench.py, defaults_error): each parameter's |default - run| / |run|,
T_WAKE and IDD_PD thereby against the pd bench's wake_us and idd_off_ua, and each table's largest
difference over its follower's largest value. It prints defaults_t_wake_err_pct, defaults_idd_pd_err_pct
and defaults_err_pct, the worst of all; the row model_defaults (signoff/ketref.toml) holds the last within
1% at typ. The defaults were then written again from the typ run. No circuit changed.

| run (`signoff sim signoff/ketref.toml model --corner typ --samples 0`) | defaults | defaults_err_pct | T_WAKE | IDD_PD |
|---|---|---|---|---|
| /work/runs/model_typ1, on bb7acbd | as shipped before | 25.87 (missed) | 25.87 % | 18.42 % |
| /work/runs/model_typ2, the defaults written from model_typ1 | regenerated | 0.0047 (met) | 0.00086 % | 0 % |

Both runs give the same parameters and tables (the netlists of 92cf7cb); settle_err_pct stays 11.517 at
typ, since the bench passes its own parameters. The model at the new defaults, in pd_tb.sv as above,
comes within 0.2 mV 5.845 us after EN rises (the transistors: 5.832 us), with 0.15319 uA while EN is low.
