# OTA recovery after a DAC kick, attempt 1: 7.5 uA cascodes and a short M7

Tried: the cascode branches at 7.5 uA (sinks five 8u/8u units, mirror three 20u/4u units, cascodes
15u/1u ng=3), the sink diode cut to one unit (2.5 uA, 1:5) to pay for it, and M7 at w=5u l=1u m=6
(the mirror's W/L density, 30 um2 of gate on O1 instead of 480). Cause and scratch runs: design note
"OTA: VOTA rings after a DAC kick".
Runs: `signoff sim signoff/ketref.toml kick --corner typ --samples 0` (and `--corner fast --at
vdd=1.08`, `--corner slow`, `--corner slow --at temp=95`, `--corner fast`, `--corner fast --at
temp=-40`), `signoff sim signoff/ketref.toml pm --corner fast --samples 0` and `--corner slow`,
scratch copy of the tree.
Figures: vota_err_mv / unkicked_mv 0.0072 / 0.0087 (typ), 0.0101 / 0.0111 (fast_low), 0.0066 / 0.0073
(slow), 0.0100 / 0.0121 (slow_hot), 0.0089 / 0.0118 (fast), 0.0052 / 0.0049 (fast_cold): the budget
met. OTA loop gain margin 16 dB at 11 MHz (was 8 dB at 3.5 MHz), PM 84 deg. But ota_dc_gain_db fell to
57.5 dB at fast_low (was 60.7) and 58.8 at fast: the mirror's gds grows with its current (1.5x).
Not kept: it loses DC gain.
