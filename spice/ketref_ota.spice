* ketref_ota: two-stage OTA, PMOS input, folded-cascode first stage, PMOS second stage compensated through the cascode.
.subckt ketref_ota VDD VSS INP INN OUT IB EN ENB BST
* --- PMOS bias units (bodies VDD) ---
XMPB IB  IB  VDD VDD sg13_lv_pmos w=20u l=4u ng=2 m=2     ; IB diode, 2 units = 5 uA
XMP5 TL  IB  VDD VDD sg13_lv_pmos w=20u l=4u ng=2 m=4     ; tail, 4 units = 10 uA; Vsd 0.23 V at 1.08 V, -40 C, 0.4 V in
XMPN VBN IB  VDD VDD sg13_lv_pmos w=9u l=4u ng=1 m=1      ; 1.15 uA into the sink diode (1:9 to the sinks); sets the OTA's current (doc/notes/ota-current-budget.md)
XMPC VBC IB  VDD VDD sg13_lv_pmos w=10u l=4u ng=1 m=1     ; 1.25 uA into the cascode gate diode: at 0.65 uA XCBC's slow charge left the dc bench unsettled at 16 us

* --- input pair: weak inversion for gm/Id; W L = 512 um^2 each for sigma(Vt) ~ 0.1 mV and low
*     1/f noise. Own n-well tied to TL (body = source): the gate-to-well capacitance then does not
*     couple VDD into INP (design note "OTA: PSRR through the input pair's well") ---
XM1  F1  INN TL  TL  sg13_lv_pmos w=128u l=4u ng=8
XM2  F2  INP TL  TL  sg13_lv_pmos w=128u l=4u ng=8

* --- NMOS sinks, 9 units each = 10.6 uA at typ (5 uA of the pair + 5.6 uA into the cascode branch);
*     W/L = 1 keeps their gm below the pair's (noise and offset referred to the input scale with
*     gm3/gm1) while Vdsat stays <= 0.19 V at ff, 95 C; 576 um^2 each ---
XMNB VBN VBN VSS VSS sg13_lv_nmos w=8u l=8u ng=1 m=1      ; sink diode, 1 unit: its noise is common to both sinks
XMN3 F1  VBN VSS VSS sg13_lv_nmos w=8u l=8u ng=1 m=9      ; sink, 9 units
XMN4 F2  VBN VSS VSS sg13_lv_nmos w=8u l=8u ng=1 m=9      ; sink, 9 units
XCBN VBN VSS cap_cmim w=50u l=70u m=1                      ; ~5.25 pF: filters MPN's and MNB's noise on VBN; XCX alone let it through (MPN 25 -> 32 uVrms, noise bench at typ)

* --- NMOS cascodes at 5.6 uA, weak inversion (low Vgs, Vdsat ~0.12 V): their gm_c is the
*     compensation's feedback path (Cc into F2 sees 1/gm_c); 5 uA with M7 at l = 4u rang after a
*     kick (doc/notes/ota-kick-ringing.md). l = 2u for gm_c ro_c (0.6 dB of A0 at fast_low over
*     l = 1u); MNC has their L at their density and stands on RNC:
*     F1/F2 = 1.25 uA x 208 kOhm + (Vgs(MNC) - Vgs(M3C)) ~0.3 V at typ ---
XM3C  G1  VBC F1  VSS sg13_lv_nmos w=30u l=2u ng=3
XM4C  O1  VBC F2  VSS sg13_lv_nmos w=30u l=2u ng=3
XMNC  VBC VBC SNC VSS sg13_lv_nmos w=6u l=2u ng=1          ; cascode gate diode, the cascodes' density
XRNC  SNC VSS VSS rppd w=1u l=800u b=0 m=1                 ; ~208 kOhm: the cascodes' sources at ~0.3 V
XCBC  VSS VBC VSS VSS sg13_lv_nmos w=20u l=20u ng=1        ; ~5 pF gate capacitor: filters MPC's and RNC's noise on VBC (it reaches OUT through Cc on F2 alone)

* --- PMOS mirror, 5.6 uA each, W/L 15. L = 10u for the output resistance that
*     sets the first stage's gain (the NMOS side is cascoded): l = 4u left A0 3.2 dB lower at
*     fast_low. Its gate capacitance puts the
*     mirror pole lower: PM 60.9 deg at fast_cold (block bench ota, make crossings on 6845a32; the plan
*     asks 60). Not cascoded: with
*     ~0.35 V of Vsg at ff, 95 C a mirror device and a PMOS cascode cannot both stay in saturation ---
XMP3 G1  G1  VDD VDD sg13_lv_pmos w=50u l=10u ng=5 m=3
XMP4 O1  G1  VDD VDD sg13_lv_pmos w=50u l=10u ng=5 m=3

* --- second stage: six 5u/1u units, W/L 30 at 16 uA (the ladder's current at 0.8 V), near the
*     mirror's density (W/L 15 at 5.6 uA), so O1 rests near G1; Vsd 0.28 V at 1.08 V, weak inversion. L = 1u, not 4u:
*     its gate area (30 um2, not 480 at 4u) is most of O1's capacitance, which sets the pole
*     pair of the cascode compensation; its offset and noise are divided by the first stage's gain ---
XMP7 OUT O1  VDD VDD sg13_lv_pmos w=5u l=1u ng=1 m=6

* --- compensation through the cascode: Cc = 7.5 pF (cap_cmim 50u x 100u) from OUT into F2 ---
XCC  F2  OUT cap_cmim w=50u l=100u m=1
* --- F1's twin of Cc: O1 and G1 follow VDD, so F1 and F2 move with VDD by 1/(gm_c ro_c) of the cascodes
*     (Vds ~0.32 V at 1.08 V, hot); through Cc alone that motion was a differential error (psrr 50.4 dB
*     at slow_hot). XCX draws 0.7 of that current from F1 and the mirror cancels it; at Cc's full value the
*     F1 pole cost the OTA loop 4 deg of PM (59.98 at fast_cold) ---
XCX  F1  VSS cap_cmim w=50u l=70u m=1
.ends ketref_ota
