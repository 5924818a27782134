# OTA A0 >= 70 dB at fast_low, attempt 1: folded cascode, 2.5 uA mirror branches

Tried: folded-cascode first stage with 2.5 uA per cascode branch (sinks 3 units of 8u/8u), plain
PMOS mirror of 20u/4u units, PMOS second stage of six mirror units, Cc 7.5 pF from OUT into F2.
Run: `signoff sim signoff/ketref.toml pm --corner fast --at vdd=1.08 --samples 0` (scratch copy of
the tree). Figure: ota_dc_gain_db 65.3 (A0 71.3 dB, met), but a gain margin of 5 dB in the same
loop and VOTA ringing after each kick (kick bench at typ: vota_err_mv 0.080, old OTA 0.007).
Not kept: the ringing costs row 3's coupling budget (30 uV on a reference that was not kicked).
