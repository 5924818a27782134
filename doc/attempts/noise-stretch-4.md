# Noise stretch row (60 uVrms), attempt 4: the breakdown at fast, then a plain RC at each buffer input

Breakdown. `noise v(vrhigh, vrlow) vbgs dec 20 10 1meg 1` in a copy of the run deck of `signoff sim
signoff/ketref.toml noise --corner fast --samples 0` (buffers and ladder extracted; 76.45 uVrms), each
device's density written with `write` and integrated 10 Hz to 1 MHz (uV^2, of 5850 in all):

| source | 10 Hz-1 kHz | 1-10 kHz | 10-100 kHz | 0.1-1 MHz | all |
|---|---|---|---|---|---|
| OTA (all devices) | 29 | 28 | 168 | 2798 | 3023 |
| bufl | 324 | 166 | 199 | 538 | 1227 |
| bufh | 122 | 66 | 110 | 557 | 855 |
| ladder (rppd) | 2 | 17 | 163 | 658 | 840 |
| bench's 10 kOhm | 0 | 2 | 18 | 184 | 204 |
| tap switches (L 113, H 44) | 0 | 1 | 14 | 141 | 157 |

In the OTA: sink M4 444, mirror M4 442, pair 377 and 325, MPN 355, mirror M3 308, sink M3 295, MNB 202,
MP5, MPB and MPC ~72 each. The total density is 3.2 uV/rtHz at 10 Hz (bufl's pair flicker), 119 nV at
10 kHz, 71 nV from 100 to 316 kHz, 74 nV at 630 kHz (the OTA's part rises from 44 to 61 nV there: the
loop's peak) and 64 nV at 1 MHz; 77 % of the power lies above 100 kHz. bufl and bufh alone (drawn
cells) take 2082 of the 3600 uV^2 that 60 uVrms allows: every other source together must fall from
~4250 to ~1500 uV^2.

Tried: an ideal R in series with each of INH and INL (between the mux and the buffer) and an ideal C
from the buffer input to VSS, in copies of the same deck: R, C = 10k, 40p: 75.5 uVrms; 16k, 40p: 65.5;
25k, 40p: 58.6. Not kept: the pole sits at 1/(2 pi R C), so 58.6 needs RC = 1 us, and the wake-up
from power-down (pd bench, 5.7 us of 10 at slow) cannot carry ~8 x 1 us more. At shorter RC the load
R + C on MID, not matched on the ladder's upper half, raises VOTA - MID around the pole (10k, 40p: the
OTA's part 80 nV/rtHz at 200 kHz against 48, rbg's 24.5 against 14.6), which eats the filter's gain.
The force path of the offset test would also charge C through ~20 kOhm (row 4 reads 4 us into a 5 us
hold). Balanced instead, before the tap switches (VOTA -> 25k -> VOTA_F -> 20p -> VSS, MID -> 25k ->
MID_F -> 20p -> VSS, and a twin 25k + 20p from VOTA to MID so that the ladder's halves stay loaded
alike; a single 0.5 us pole, within the wake-up's reach): 61.7 uVrms, and 60.6 with Cc at 12 pF
(XCC 50u x 160u, XCX 50u x 112u); the filters' own resistors then add 350 uV^2.
