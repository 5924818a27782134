# Model: one second pole from the phase margin settles the kicks 35 to 47% off (mended)

**Failure.** The first model took each follower as gm = 2 pi GBW (Cdec + 4 pF) / sin(PM) with one pole
p2 = 2 pi GBW tan(PM), both from the block bench's loop gain with Cdec + 4 pF, and the class-AB curve
after that pole. Model bench at typ: settle_err_pct = 47.4 (VRMID 83 ns against 56.5 ns, VRHIGH 70
against 108 ns). The settling time to 0.2 mV jumps when an overshoot of 0.1 to 1 mV crosses 0.2 mV, so
the overshoot's size, not the decay, sets the figure.
**Cause.** One point of the loop gain fixes a one-pole Gm, but the buffers' Gm has two mirror poles
(bufm: two near 44 MHz, not one at 21 MHz), which ring differently at the same PM; VRHIGH's Cdec sits
behind its series rppd, whose zero the one-node model left out.
**Fix.** Gm(s) = gm / ((1 + s/pa)(1 + s/pb)) fitted to the buffer's transconductance over 1 to 40 MHz,
checked against the block bench's GBW with Cdec + 4 pF (within 10%, or no figure); Cdec behind its
rppd in the model, the DAC on OUT; the curve ahead of the poles, so that the pair's limit acts first.
Typ went to 35.8, then with the notes that follow to 42 and 44 (VRMID within 6.3%, VRLOW within
10.8% at every corner, VRHIGH not).
