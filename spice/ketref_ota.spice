* ketref_ota: two-stage Miller OTA, PMOS input pair, NMOS second stage.
* Closed in the top as a gain-of-2 stage: INP = VBG (0.4 V through 10 kOhm), INN = ladder MID,
* OUT = VOTA = 0.8 V into the ladder (50 kOhm to VSS, ~10 pF through the bridging Cu).
*
* Bodies: NMOS to VSS, PMOS to VDD except the input pair (own well on its source TL).
* IB: PMOS diode to VDD; ketref_bias sinks 5 uA out of it. Every PMOS source here is a
* unit of w=20u l=4u ng=2 at 2.5 uA (w=10u ng=1 for half a unit), so the ratios are exact
* by layout and Vsd - Vdsat of the output source stays > 0.15 V at 1.08 V, -40 C.
*
* First stage: PMOS pair in weak inversion (gm/Id ~ 21) into a wide-swing NMOS cascode
* mirror. sg13_lv_nmos has gm/gds of only 20 to 70 at 0.1 to 0.8 V of Vds, so a plain
* NMOS mirror gives ~38 dB; the cascode lifts the first stage to ~52 dB at typ.
* Second stage: M6 (NMOS) against MP7, loaded by the 50 kOhm ladder: ~19 dB.
* Miller Cc = 6 pF with a 10 kOhm rppd nulling resistor from the first-stage output to OUT.
*
* Currents at typ: IB 5 uA, tail 10 uA, cascode bias 1.25 uA, MP7 35 uA of which 16 uA
* goes to the ladder and 19 uA to M6: 35 uA of the OTA's own (plan 30 uA; the extra
* 5 uA buys the second-stage gm that the 50 kOhm load asks for A0 >= 70 dB).
*
* Known limit (design note "the NMOS cascode mirror leaves saturation at fast"): at ff,
* 95 C the NMOS Vgs - Vdsat falls to ~60 mV, the cascodes M3C/M4C leave saturation and A0 falls to 55 dB there.

.subckt ketref_ota VDD VSS INP INN OUT IB
* --- PMOS bias: diode and its mirrors (bodies VDD) ---
* IB diode, 2 units = 5 uA
XMPB IB  IB VDD VDD sg13_lv_pmos w=20u l=4u ng=2 m=2
* tail, 4 units = 10 uA; Vsd 0.23 V left at 1.08 V, -40 C with the input at 0.4 V
XMP5 TL  IB VDD VDD sg13_lv_pmos w=20u l=4u ng=2 m=4
* cascode-bias feed, half a unit = 1.25 uA
XMPC VBC IB VDD VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
* second-stage source, 14 units = 35 uA (16 uA ladder + 19 uA M6); Vsd 0.28 V at slow
XMP7 OUT IB VDD VDD sg13_lv_pmos w=20u l=4u ng=2 m=14

* --- input pair: weak inversion for gm/Id; W L = 512 um^2 each for sigma(Vt) ~ 0.1 mV
*     and low 1/f noise. Own n-well tied to the common source TL (body = source): with the
*     well at VDD, the large gate-to-well capacitance coupled VDD into INP (54 dB of PSRR
*     at 100 kHz behind 10 kOhm and 10 pF; 68 dB with the well on TL), and no body effect
*     leaves the tail 0.23 V instead of 0.20 V at 1.08 V, -40 C ---
XM1  D1 INN TL TL sg13_lv_pmos w=128u l=4u ng=8 m=1
XM2  O1 INP TL TL sg13_lv_pmos w=128u l=4u ng=8 m=1

* --- NMOS cascode mirror (wide swing): D1 = Vgs(M3) ~0.32 V, M3/M4 at Vds ~0.2 V ---
* cascodes: wide, weak inversion, Vgs ~0.24 V, so they fit above M3/M4
XM3C D1 VBC S3 VSS sg13_lv_nmos w=20u l=1u ng=2 m=1
XM4C O1 VBC S4 VSS sg13_lv_nmos w=20u l=1u ng=2 m=1
* mirror: moderate inversion, long L; W L = 96 um^2 each (sigma(Vt) 0.4 mV, x gm3/gm1 ~0.55
* at the input); drawn as two fingers each, interdigitated with M6's fingers
XM3  S3 D1 VSS VSS sg13_lv_nmos w=6u l=8u ng=1 m=2
XM4  S4 D1 VSS VSS sg13_lv_nmos w=6u l=8u ng=1 m=2
* cascode gate bias: long diode at 1.25 uA, VBC ~0.45 V (M3 Vds ~0.2 V at typ)
XMNC VBC VBC VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=1

* --- second stage: same L and near the mirror's current density, so that O1 rests at D1
*     (the pair's drains balanced): 6 units at 3.2 uA against the mirror's 2.5 uA,
*     27 % denser to cancel M6's larger Vds (0.8 V against 0.2 V); systematic offset
*     +0.02 to +0.06 mV over typ, slow and fast ---
XM6  OUT O1 VSS VSS sg13_lv_nmos w=6u l=8u ng=1 m=6

* --- Miller compensation: Cc = 6 pF (cap_cmim 50u x 80u), Rz ~10 kOhm (rppd 38 squares)
*     moves the right-half-plane zero into the left half plane near the output pole ---
XRZ  O1 CZ VSS rppd w=1u l=38u b=0 m=1
XCC  CZ OUT cap_cmim w=50u l=80u m=1
.ends ketref_ota
