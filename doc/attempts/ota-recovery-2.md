# OTA recovery after a DAC kick, attempt 2: attempt 1 with a 10 um mirror and 2 um cascodes

Tried: attempt 1 (cascodes at 7.5 uA, one-unit sink diode, M7 w=5u l=1u m=6) with the PMOS mirror at
w=50u l=10u ng=5 m=3 (W/L 15, M7's density) and the cascodes at w=30u l=2u ng=3, their gate diode MNC
at w=20u l=2u ng=2, to win back the DC gain the 7.5 uA mirror lost. Scratch block runs (the OTA in its
ladder loop) first ranked mirror lengths of 6, 8 and 10 um at fast_low (59.0, 60.7, 61.4 dB).
Runs (scratch copy of the tree): `signoff sim signoff/ketref.toml kick --corner typ --samples 0`,
`--corner fast`, `--corner slow`, `--corner slow --at temp=95`, `--corner fast --at temp=-40`;
`signoff sim signoff/ketref.toml pm --corner typ|fast|slow --samples 0`; `psrr --corner fast`;
`noise --corner typ`.
Figures (vota_err_mv / unkicked_mv): typ 0.0127 / 0.0131, fast_low 0.0163 / 0.0155, fast 0.0159 /
0.0143, slow 0.0099 / 0.0113, slow_hot 0.0127 / 0.0163, fast_cold 0.0085 / 0.0095: the budget met.
ota_dc_gain_db 65.6 (typ), 61.4 (fast_low), 62.9 (fast), 67.3 (slow), 67.6 (fast_cold); OTA PM
67.0, 66.5, 66.5, 67.4, 63.8 deg, gain margin >= 22 dB; psrr_db 64.7 (fast), 58.3 (fast_low).
But noise_uvrms 69.4 at typ (now 58.6). Not kept: it loses the noise figure.
