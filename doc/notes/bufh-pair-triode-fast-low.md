# bufh: the pair in triode at fast, 1.08 V

**Failure.** At fast_low (ff, 1.08 V, 95 C, bcs) the dc bench printed the pair M1 at
Vds - Vdsat = -0.131 V; the pm bench read bufh's DC loop gain at 40.4 dB with 1.4 MHz unity
gain, and the kick bench's settle_mv was 6.83 mV (row 3: 0.2 mV). slow_hot (ss, 1.08 V, 95 C)
had the pair at -0.069 V and the cascode M6C at -0.010 V.

**Cause.** The fold devices' gate VBF came from a narrow diode (1u/3u, strong inversion), so
A1/A2 = VDD - Vsg(diode) + Vsg(fold device): the diode's overdrive (0.63 V at ff, 95 C) set the
pair's drains at 0.60 V, 17 mV above the pair's source (0.8 V - 0.21 V). At 1.08 V the pair's
drain has only VDD - (0.8 V - Vgs) ~0.45 V to share between the pair's Vdsat (0.14 V in weak
inversion at 95 C) and the PMOS sources' Vdsat (0.25 V with 48u/6u): no diode-defined bias
lands in that window at every corner. The cascode bias VBN had the same fault.

**Fix.** The VBF diode now has the fold devices' density and stands on an rppd from VDD
(52 kOhm, 5 uA): A1/A2 = VDD - 0.26 V at every corner (rppd is +-10% over its corners, 170 ppm/K).
The sources are shorter (16u/2u units, Vdsat 0.18 V at ff, 95 C), the tail and sources are whole
units of the IB diode (15 uA each), and the output cascodes' sources X8/X6 are likewise held at
5 uA x 52 kOhm. At fast_low the pair keeps +0.031 V, the sources +0.089 V, M5 +0.100 V (headroom
bench, `signoff sim signoff/ketref.toml headroom --corner fast --at vdd=1.08 --samples 0 --schematic`);
no bufh device is below saturation at any of the ten crossings apart from the LCMFB loads'
lower segments, which work in the linear region by design. The loop gain was still 55.6 dB at
fast_low, limited by the output PMOS M5 at 0.28 V of Vsd (gm/gds 66): wider M5/M7 units (8u/2u,
Vdsat 0.20 -> 0.18 V) and LCMFB halves of 185 um (48 kOhm, for phase margin at fast_cold) give
56.3 dB at fast_low and PM >= 52.7 deg everywhere.
