# OTA supply rejection at three crossings, attempt 1: cascodes at twice the length

The figure: ota.psrr_db 50.5 dB at slow_hot, 53.7 at fast_low, 53.6 at fast_wcs against the plan's
54 (7a88a75; typ, slow, fast 54.8, 54.6, 55.5). Cause, from a scratch .ac deck of the ota bench
(slow_hot) with each PMOS group's source and body on a supply of its own and the loop opened at INN:
above 5 kHz VDD reaches VOTA flat at -26 dB and in phase. O1 and G1 follow VDD (M7's gate, the
mirror's diode), and the cascodes pass 1/(gm_c ro_c) of that to their sources: F1 and F2 both move
-27 dB (gm 108 uS, gds 4.3 uS, Vds 0.32 V at 1.08 V). Cc carries F2's motion into the loop and F1's
goes nowhere, so the error is differential; referred to the input it is about
(gds_c/gm_c) 2 pi f Cc/gm1, rising 20 dB per decade. Low supply shortens the cascodes' Vds and heat
lowers their intrinsic gain: the three crossings. M7's gds is not it (M7 at l = 2u: 50.1 dB).

Tried: M3C, M4C at w=60u l=4u ng=6 and MNC at w=12u l=4u (same W/L), for twice the cascodes' ro.
Runs (scratch clone of 7a88a75, `--schematic`): `signoff sim signoff/ketref.toml ota --corner
typ|slow|fast --samples 0 --schematic --out /tmp/h4/r/c4/...`, `--corner fast --at vdd=1.08`,
`--corner slow --at temp=95`, `--corner fast --at temp=-40`, `signoff sim
signoff/ketref_crossings.toml ota --corner fast_wcs`.
Figures: psrr_db 51.1 (slow_hot), 54.3 (fast_low), 53.9 (fast_wcs), 55.4 / 55.3 / 55.9 at typ /
slow / fast; A0 74.0 / 75.6 / 71.6 dB.
Not kept: 0.7 dB. At 0.32 V of Vds the cascodes sit near the edge of saturation and the longer
channel cut gds only from 4.3 to 3.4 uS.
