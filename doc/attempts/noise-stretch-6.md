# Noise stretch row (60 uVrms), attempt 6: attempt 5 balanced by an equal capacitor to VSS

Tried: attempt 5's Cfd with Cfg = Cfd from MID_F to VSS, so that the filter divides VOTA_F by two as
the ladder divides VOTA: Rf 25 kOhm (rppd w=1u l=96u) from VOTA and from MID, Cfd = Cfg = 40 pF (two
cap_cmim 57.7u x 57.7u m=8). The OTA unchanged. Noise (copies of the fast run deck of attempt 4, ideal
R and C): 58.8 uVrms; with Cc 12 pF as well 57.4. In the tree: `signoff sim signoff/ketref.toml noise
--corner typ --samples 0`: 50.35 uVrms; `--corner fast`: 60.51 (res bcs: Rf lower, the pole higher).
Densities at fast, before -> after: 10 kHz 119 -> 122 nV/rtHz, 100 kHz 71 -> 64, 316 kHz 71 -> 58,
1 MHz 64 -> 38. At 0.2 us (Rf 10k with 40 pF each, Rf 20k with 20 pF each) the same network read
67.9 and 66.3 uVrms.
`signoff sim signoff/ketref.toml pd --corner slow --samples 0`: no value, VRHIGH moved 1.409 mV in the
last 2 us of the wake window (VRLOW still 5.8 mV high 7 us after EN). `signoff sim signoff/ketref.toml
kick --corner slow --samples 0`: no value at slow, 1240.6 uV peak-to-peak in the bench's settle
window before the kicks (settle150 at slow, 95 C: 0.129 mV, unchanged): at slow the operating point
failed gmin and source stepping, as the pd bench's does, and the transient op left VOTA 5.9 mV low;
the circuit's own modes settle from there within the bench's 2 us, the filter's did not.
Not kept: still 0.5 uV over at fast, and the two-node network (Rf, Cfd, Rf, Cfg) has a slow mode at
2.6 Rf Cfg (~2.6 us) that a step excites, because MID_F is fed from MID through its own Rf as well as
from VOTA_F through Cfd. A passive filter that settles within the wake-up budget (time constant
<= ~0.5 us, pole >= ~0.3 MHz) cannot remove enough of the OTA's peak near 0.6 MHz; the ratio trick of
attempt 5 removes it but settles in microseconds. Best figure: the signoff run's 76.4 uVrms at fast,
65.3 at typ, 54.3 at slow (no change kept). What is left: a filter whose resistors are bypassed until
the wake-up has settled (a switch timed from EN, ~8 us at slow; ketref_pd gives no such signal today,
and its boost ends before VOTA slews), which could then be slower: the same network with Rf 50 kOhm
read 53.9 uVrms at fast, and separate RCs of 100 kOhm and 20 pF to VSS 55.5 (ideal R and C, copies of
the fast run deck). A sketch of it in a copy of the pd bench's slow deck (Rf 50 kOhm, ideal switches of
2 kOhm across both Rf, on until an ideal 1 MOhm, 8 pF RC from EN crosses VDD/2, ~5.5 us): wake_us
9.20 (limit 10; 5.67 without the filter) and VRHIGH still drifting 52 to 69 uV over the last 2 us,
because the switches opened before the ladder had settled and the filter's 2.6 RC mode (~5 us) took
the rest. A longer timer pushes the wake-up toward its limit, and it ties the filter to the wake-up's
timing, which ketref_pd sets. It would also still meet the transient op above: a bench whose
operating point falls back to it starts off the filter's rest. Or quieter buffers (bufl and bufh alone: 45.6 uVrms at fast).
