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

* --- power-down (EN low, ENB high): IB is pulled to VDD by ketref_bias, so the tail and the bias feeds
*     carry nothing. O1 is held by no diode: XSO1 holds it at VDD, else M7's 6 x 5u/1u could drive up
*     to ~1 mA into VOTA's pull-down (DR16). VBN and VBC are diodes, but with no current they would
*     drift down for milliseconds: XSBN and XSBC hold them at VSS so that every wake starts from
*     the same state. Each only holds a gate: PMOS 1u/0.5u and NMOS 0.3u/0.13u, the least leaky off at
*     fast, 95 C (< 0.6 nA, against 1.15 and 1.25 uA in the diodes) ---
XSO1 O1  EN  VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XSO2 O1  BSTB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1     ; O1 held through the boost as well (below)
XSBN VBN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XSBC VBC ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* --- start-up boost (DR16): while BST is high (1.1 to 1.8 us from EN's rise, ketref_pd) the VBN and VBC
*     diodes are fed 1 + k times their current, so that each charges its filter (XCBN and the sinks'
*     gates, ~17 pF; XCBC and the cascodes' gates, ~6 pF) 1 + k times faster. VBC's diode becomes a
*     scaled copy of itself (k diode units onto SNC, RNC / k beside RNC), so it heads for its own
*     settled voltage, not past it (a plain extra current took it to 0.8 V for 0.52, and its
*     RC tail of ~1.5 us then held the references off for microseconds). VBN's diode grows to 2 units
*     for 5 units of current: the sinks run at 2.5 times their current through the boost and on while
*     VBN relaxes (~0.5 us), which keeps the mirror alive while VOTA slews up from VSS: at their own
*     10.6 uA against the tail's 10 uA the mirror's gate G1 (~24 pF) starves and O1, left low, drove
*     VOTA to 1.15 V. O1 is held at VDD through the boost (XSO2), so VOTA only starts once the bias
*     has settled ---
XBIP BSTB BST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1   ; BSTB = not BST
XBIN BSTB BST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* boost feeds: 4 units of MPN (4.6 uA) into VBN and 3 units of MPC (3.75 uA) into VBC, each through an
*     NMOS switch driven by BST itself: with PMOS switches on BSTB (or the units' gates switched between
*     IB and VDD) the feeds were on wherever the operating point's gmin stepping pulled BSTB low, and the
*     op of the psrr and pm benches failed (doc/notes/pd-boost-op.md). XSBF2 passes VBC up to ~BST - Vt:
*     at slow the last tens of mV of VBC come from its own feed, after BST ---
XMBN BN1 IB  VDD VDD sg13_lv_pmos w=9u l=4u ng=1 m=4
XSBF1 BN1 BST VBN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMBC BC1 IB  VDD VDD sg13_lv_pmos w=10u l=4u ng=1 m=3
XSBF2 BC1 BST VBC VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* VBN: 1 unit of MNB more as a diode (gate to VBN while BST is high, to VSS otherwise)
XMNBX VBN GXN VSS VSS sg13_lv_nmos w=8u l=8u ng=1 m=1
XTXN GXN BST  VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XGXN GXN BSTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* VBC: 3 units of MNC more as diodes onto SNC (their gate through a transmission gate: VBC sits near
*     0.55 V), and RNC / 3 beside RNC through XSRB (4u/0.13u: ~1 kOhm, 1.5% of RNC / 3, so SNC rests
*     within ~3 mV of its level through the boost)
XMNCX VBC GXC SNC VSS sg13_lv_nmos w=6u l=2u ng=1 m=3
XTXC1 GXC BST  VBC VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XTXC2 GXC BSTB VBC VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGXC GXC BSTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSRB SNC BST RB1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XRNB RB1 VSS VSS rppd w=1u l=266.7u b=0 m=1                ; ~69 kOhm, RNC / 3
.ends ketref_ota
