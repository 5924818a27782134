# OTA A0 >= 70 dB at fast_low, attempt 3: tail 15 uA

Tried: tail 6 units (15 uA), sinks 5 units (12.5 uA), Cc 11.25 pF to keep the unity-gain
frequency. Run: `signoff sim signoff/ketref.toml pm --corner fast --at vdd=1.08 --samples 0`.
Figure: ota_dc_gain_db 62.5 (A0 68.5 dB, missed), gain margin 7 dB, and the sinks' headroom at
fast_low fell to +0.035 V (Vds 0.22 V). Not kept.

Kept design (5 uA branches, 20u/4u mirror): ota_dc_gain_db 60.7 at fast_low, A0 66.7 dB, 3.3 dB
short of the plan's 70 dB; 64.8 dB at typ (A0 70.8). The systematic offset this gain leaves is
within +-0.03 mV at all ten crossings, and rows 1 and 3 hold; the A0 figure stays open.
