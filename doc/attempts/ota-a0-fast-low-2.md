# OTA A0 >= 70 dB at fast_low, attempt 2: mirror at L = 8 um

Tried: as kept (5 uA per cascode branch), with the PMOS mirror MP3/MP4 at w=20u l=8u ng=2 m=4
(same W/L, half the gds). Run: `signoff sim signoff/ketref.toml pm --corner fast --at vdd=1.08
--samples 0` and `--corner fast --at temp=-40`. Figure: ota_dc_gain_db 63.0 at fast_low (A0 69.0 dB,
still missed); PM fell to 55.8 deg at fast_cold (plan 60 deg): the mirror's larger gate
capacitance put a pole-zero doublet near the unity-gain frequency. Not kept.
