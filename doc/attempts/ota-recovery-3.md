# OTA recovery after a DAC kick, attempt 3: attempt 2's noise

Tried: attempt 2 with the sink diode at 2 units (XMPN m=2, 5 uA; the OTA's current as now) and at
4 units (as now, 7.5 uA over the limit, to attribute), and with M7 at w=10u l=2u and at w=20u l=4u ng=2
(as now). Run: `signoff sim signoff/ketref.toml noise --corner typ --samples 0` (scratch copies).
Figures: noise_uvrms 67.9 (diode 2 units), 66.6 (4 units), 70.1 (M7 l=2u), 73.4 (M7 l=4u), against
69.4 for attempt 2 and 58.6 now. Not kept: none restores the noise; the added noise comes from
elsewhere (the 7.5 uA mirror and sinks, or the loop's response in the band), still to be measured
device by device.
