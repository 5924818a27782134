# Design review: findings and the runs that show them

One line for each finding of the design review of the plan (DR1 to DR10), with the run or test that
shows its fix and its result now. "signoff run" is `signoff run signoff/ketref.toml` on commit
f59f0ea (2026-12-24), all on the schematic (no cell is drawn yet); its logs are under
build/signoff/ketref/. Corners: typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C), fast (ff, 1.32 V, 95 C).

| DR | finding | run or test that shows the fix | result now |
|---|---|---|---|
| DR1 | T-switch middle nodes shunted to VSS leak at fast | `spice/ketref_tmux.spice` holds every off middle node at its own OUTx, in both modes (no path to VSS); dc bench at fast with the mux and with the mux replaced by 1 Ohm tap resistors (scratch copy, `signoff sim ... dc --corner fast --samples 0`); atest at fast in the signoff run | VRHIGH - VRLOW 399.75 mV with the mux, 399.78 mV without (0.03 mV), VRMID - mid -0.531 against -0.535 mV; read_err_mv at fast 0.054 mV worst (limit 0.2). The per-node leakages (MID 0.95 nA, T06 0.91 nA, on path 13 nA worst at fast) come from the mux's block bench in a scratch folder, not from a committed bench |
| DR2 | kick-back of bufl and bufm returns on VRHIGH | kick bench (signoff run), every reference after every kick and V(VOTA), Cu = 40 pF in `spice/ketref.spice`; bufl and bufm have fixed tails | worst error 250 ns after a kick that did not touch the reference: 10.2 uV typ, 9.3 uV slow, 30.3 uV fast (budget 30 uV: missed by 0.3 uV at fast, in `signoff/pending`); V(VOTA) 7.0 / 9.2 / 23.9 uV; gate charge per kick 3.0 to 5.1 fC (block benches; 5.1 fC for bufl at slow is over the 5 fC plan, in pending) |
| DR3 | single-stage buffers lack gain with fast mirror poles | pm bench prints each buffer's DC loop gain (signoff run); dc at every corner | loop gain bufh 64.3 / 64.9 / 62.7 dB, bufm 68.0 / 70.3 / 66.1 dB, bufl 68.5 / 72.5 / 63.2 dB (typ / slow / fast; plan >= 56 dB); rows 1 and 2 met at every corner |
| DR4 | bufh's NMOS pair has no drain headroom at slow | bufh folded (`spice/ketref_bufh.spice`); the dc bench prints Vds - Vdsat of the tight devices (`# op` lines of its log) | at slow: bufh pair 0.165 V, bufh fold source 0.171 V, bufh output PMOS 0.151 V, bufm tail 0.170 V, bufm output PMOS 0.094 V, bufl tail 0.075 V, OTA tail 0.110 V, OTA cascode 0.117 V, OTA output PMOS 0.162 V (`signoff sim ... dc --corner slow --samples 0`) |
| DR5 | row 2's shares filled 99% of its limit | mc: 30 fixed-seed samples at every corner (signoff run) | row 2: -4.66 to +3.32 mV as mean +-3 sigma (worst at fast; design target 5.2, limit 6); row 1: 395.7 to 403.6 mV |
| DR6 | the kick bench was not the SAR's kick | kick bench: 3 us idle with the cap pre-charged on VRLOW, 12 back-to-back kicks through all six transitions, non-overlapping phases, worst error in the last 10 ns against idle; `tools/measure.py` refuses overlapping phases, missing transitions and a kick whose DAC cap covered under 90% of its step in 20 ns; pytest cases `test_ringing_waveform_does_not_pass`, `test_drifting_waveform_does_not_pass`, `test_short_kick_fails_the_run` | settle_mv 0.0102 / 0.0093 / 0.0303 mV, settle150_mv 0.054 / 0.038 / 0.065 mV (typ / slow / fast); each kick covered 97% or more of its step in 20 ns; the three cases fail as they must (pytest) |
| DR7 | buffer PM could not be measured on extracted cells | buffer ports VDD VSS INP INN OUT IB; each loop closes in `spice/ketref.spice` through a 0 V source, which the pm bench drives | PM bufh 60.2 / 58.1 / 63.3 deg, bufm 68.9 / 65.0 / 70.8, bufl 72.0 / 67.8 / 74.2, OTA 66.4 / 74.1 / 59.9 (typ / slow / fast; limit 50); on extracted cells: waits for the layout |
| DR8 | switches at 0.6 V barely conduct at slow; readout could pass with a dead force path | transmission gates with L = 1 um in the mux; atest forces the tap + 20 mV and `tools/measure.py` fails the run at \|V(INx) - V(ATEST_F)\| >= 0.05 mV (pytest `test_open_force_path_fails_the_run`) | atest at slow: read_err_mv 0.080 mV worst; force error 0.24 uV worst at slow, 8.7 uV at fast. Each switch's Ron from its operating point was printed by the mux's scratch block bench (sense path 1.12 kOhm worst at slow), not by a committed bench |
| DR9 | .ac and .noise benches trusted an unchecked operating point | psrr, pm and noise write their operating point and `tools/post.py` refuses one with a reference over 20 mV off; pm needs exactly one unity crossing per loop; dc refuses more than 50 uV peak-to-peak; planted fault `tests/faults/starve_bufl_bias.patch` | the fault is caught by spec:psrr in the signoff run (faults: 3 of 3 passed); pytest cases for a dead operating point, no crossing, two crossings and a moving dc reference pass |
| DR10 | the model would take GBW from another load | model bench | not built yet: the model and its bench come with a later issue (`signoff/pending`, ketref:spec:model) |
