* ketref_ota: two-stage OTA, PMOS input, folded-cascode first stage, PMOS second stage compensated through the cascode.
.subckt ketref_ota VDD VSS INP INN OUT IB EN ENB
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
XRNC  SNC VSS VSS rppd w=1u l=686u b=0 m=1                 ; ~178 kOhm (800u, 208 kOhm, x 6/7 for XQC's 1/6 of MNC's current, below): the cascodes' sources at ~0.3 V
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


* --- power-down (EN low, ENB high): IB is pulled to VDD by ketref_bias, so the tail, the bias feeds and
*     the wake-up aids below carry nothing. O1 is held by no diode: XSO1 holds it at VDD, else M7's
*     6 x 5u/1u could drive up to ~1 mA into VOTA's pull-down (DR16). Its gate HG is held at VSS with EN
*     low (XSHG) and stays low after EN rises until VBN and the mirror's gate G1 have arrived (below), so
*     the same switch holds O1 through the bias's arrival. VBN and VBC are diodes, but with no current
*     they would drift down for milliseconds: XSBN and XSBC hold them at VSS so that every wake starts
*     from the same state. Each only holds a gate: PMOS 1u/0.5u and NMOS 0.3u/0.13u, the least leaky
*     off at fast, 95 C (< 0.6 nA, against 1.15 and 1.25 uA in the diodes) ---
XSO1 O1  HG  VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XSBN VBN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XSBC VBC ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* the wake-up aids' output gates, off with EN low: with IB at VDD nothing else defines them, and at fast,
*     95 C, XBNB (its gate YN left to XMDN's leakage) fed 0.24 uA into VBN's pull-down and the slew aid's
*     extra sinks (YA2 left to XPA2's leakage) 0.5 uA from G1 and O1 through the cascodes (op with EN low
*     and IB at VDD, block bench ota at fast). PMOS 1u/0.5u to VDD and NMOS 0.3u/0.13u to VSS, as above ---
XSYN YN  EN  VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XSZC ZC  EN  VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XSPA PA  EN  VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XSYA YA2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* --- wake-up (DR16, DR21): aids each ended by the state it waits for, not by a time; no threshold on
*     any node: each aid's current is a continuous function of its own comparison, and zero at rest.
*     Every comparison and every mirror is between devices of one W and L: a small copy of MNB of
*     another W/L carried ~1.4 times its share in weak inversion, and a 0.5u/0.5u mirror of a 0.5u/4u
*     diode nothing at ss, -40 C (the kit's short NMOS have the higher threshold), so each small copy is
*     a series stack of the original's own unit (n in series carry 1/n of one), each reference current a
*     stack of the feed's own PMOS unit, and each gain a count of equal units. Each comparison has a
*     margin of 2 at rest (1/8 of a feed against 1/4 of its diode), since the ratios of the stacks and
*     copies moved by up to 40% at fast, 95 C, and an output that is off at rest must stay off there ---
* VBN's boost: XQN1..4, four MNB units in series, carry 1/4 of what MNB carries at VBN now; XRN1..8, eight
*     MPN units in series, offer 1/8 of MPN's feed (0.14 uA), so XQN takes it all once MNB carries half
*     its settled current (~25 mV below its level). Until then the shortfall flows into XDN; XMDN copies
*     it x 8, and XPYN takes what of that exceeds XRNB's 0.14 uA (XRNB1..8, another stack of MPN units):
*     a dead band that holds XMDN's leakage at rest (RN a few tens of mV above VSS), so XPYN is off at
*     rest. XBNB copies XPYN x 7 into VBN: up to 6.9 uA at the start (VBN's ~17 pF and XQN's 2.6 pF to
*     its level in ~1.5 us), falling to nothing as MNB reaches half its current; the rest VBN covers on
*     its own feed (MNB's gm at 1.15 uA, ~0.5 us). The branch carries 0.14 uA at rest ---
XRN1 RN    IB   RNP1  VDD sg13_lv_pmos w=9u l=4u ng=1 m=1
XRN2 RNP1  IB   RNP2  VDD sg13_lv_pmos w=9u l=4u ng=1 m=1
XRN3 RNP2  IB   RNP3  VDD sg13_lv_pmos w=9u l=4u ng=1 m=1
XRN4 RNP3  IB   RNP4  VDD sg13_lv_pmos w=9u l=4u ng=1 m=1
XRN5 RNP4  IB   RNP5  VDD sg13_lv_pmos w=9u l=4u ng=1 m=1
XRN6 RNP5  IB   RNP6  VDD sg13_lv_pmos w=9u l=4u ng=1 m=1
XRN7 RNP6  IB   RNP7  VDD sg13_lv_pmos w=9u l=4u ng=1 m=1
XRN8 RNP7  IB   VDD   VDD sg13_lv_pmos w=9u l=4u ng=1 m=1
XQN1 RN    VBN  QNS1  VSS sg13_lv_nmos w=8u l=8u ng=1 m=1
XQN2 QNS1  VBN  QNS2  VSS sg13_lv_nmos w=8u l=8u ng=1 m=1
XQN3 QNS2  VBN  QNS3  VSS sg13_lv_nmos w=8u l=8u ng=1 m=1
XQN4 QNS3  VBN  VSS   VSS sg13_lv_nmos w=8u l=8u ng=1 m=1
XDN  RN  RN  VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1    ; W/L 1/8: well above its rest voltage at 0.14 uA, so XMDN leaks little at rest
XMDN YN  RN  VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=8    ; x 8: up to 1.13 uA
XRNB1 YN    IB   RBP1  VDD sg13_lv_pmos w=9u l=4u ng=1 m=1
XRNB2 RBP1  IB   RBP2  VDD sg13_lv_pmos w=9u l=4u ng=1 m=1
XRNB3 RBP2  IB   RBP3  VDD sg13_lv_pmos w=9u l=4u ng=1 m=1
XRNB4 RBP3  IB   RBP4  VDD sg13_lv_pmos w=9u l=4u ng=1 m=1
XRNB5 RBP4  IB   RBP5  VDD sg13_lv_pmos w=9u l=4u ng=1 m=1
XRNB6 RBP5  IB   RBP6  VDD sg13_lv_pmos w=9u l=4u ng=1 m=1
XRNB7 RBP6  IB   RBP7  VDD sg13_lv_pmos w=9u l=4u ng=1 m=1
XRNB8 RBP7  IB   VDD   VDD sg13_lv_pmos w=9u l=4u ng=1 m=1
XPYN YN  YN  VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1      ; l = 2u: at 0.5u XBNB leaked 50 nA into VBN at fast, 1.1 V across
XBNB VBN YN  VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=7      ; x 7: up to 6.9 uA into VBN
* VBC's boost: the same comparison for the cascode gate diode MNC, which stands on RNC: XQC1..6, six
*     MNC units in series beside MNC on SNC, carry 1/6 of MNC's current whatever SNC does; XPQ and XPQ2
*     fold it up to ZC, where XSC takes 2/3 of 1/8 of MPC's feed (XRC1..8, eight MPC units in series,
*     into XNR). The shortfall comes from XPD, and XBCB copies it x 12 into VBC: up to 1.2 uA at the
*     start (VBC's ~6 pF and XQC's 0.5 pF to its level in ~2 us), nothing once MNC carries half its
*     current; at rest XPQ2 offers twice what XSC takes, ZC sits at VDD and XPD and XBCB are off. XQC's
*     0.21 uA flows into RNC as well, which is shorter for it (above). XNR and its copies are l = 8u: at
*     2u a copy with 0.9 V across carried 1.6 times one with 0.2 V ---
XRC1 NR    IB   RCP1  VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XRC2 RCP1  IB   RCP2  VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XRC3 RCP2  IB   RCP3  VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XRC4 RCP3  IB   RCP4  VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XRC5 RCP4  IB   RCP5  VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XRC6 RCP5  IB   RCP6  VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XRC7 RCP6  IB   RCP7  VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XRC8 RCP7  IB   VDD   VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XNR  NR  NR  VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=3      ; 3 units at 0.052 uA: the reference of XSC and XSA
XQC1 PQ    VBC  QCS1  VSS sg13_lv_nmos w=6u l=2u ng=1 m=1
XQC2 QCS1  VBC  QCS2  VSS sg13_lv_nmos w=6u l=2u ng=1 m=1
XQC3 QCS2  VBC  QCS3  VSS sg13_lv_nmos w=6u l=2u ng=1 m=1
XQC4 QCS3  VBC  QCS4  VSS sg13_lv_nmos w=6u l=2u ng=1 m=1
XQC5 QCS4  VBC  QCS5  VSS sg13_lv_nmos w=6u l=2u ng=1 m=1
XQC6 QCS5  VBC  SNC   VSS sg13_lv_nmos w=6u l=2u ng=1 m=1
XPQ  PQ  PQ  VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1
XPQ2 ZC  PQ  VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1
XSC  ZC  NR  VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=2      ; 0.104 uA, 2 units of XNR
XPD  ZC  ZC  VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XBCB VBC ZC  VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=16     ; x 16: up to 1.7 uA into VBC
* O1's hold (XSO1, above) until VBN has arrived: with the bias still arriving, the cascodes and sinks
*     draw on O1 before the mirror's gate G1 (~24 pF, at VDD after a long power-down: nothing holds it
*     there) has come down to its level, and O1, far smaller, falls first: M7 drove VOTA to VDD (pd at
*     slow_bcs). XQH1..4, four MNB units in series, carry 1/4 of MNB's current; XPH/XPH2 fold it onto
*     HG against XSH (2 units of XNR, 0.104 uA), through XPG, whose gate is G1: HG rises, and XSO1 lets
*     O1 go, once MNB carries ~0.4 of its settled current and G1 has come down to within ~0.1 V of its
*     level, on the OTA's own state, neither at a time nor on an RC node (gains of a few, no feedback,
*     so no fold). VBN alone let O1 go with G1 still 0.12 V high after a pulse, or at VDD after a long
*     power-down, and M7 drove VOTA to 1.03 V (pd at slow_bcs). Until then nothing pulls HG up: with EN low XSHG holds it at VSS, and it
*     stays there while IB, XNR and VBN come up, so the wake starts with O1 held (a dead band on VBN's
*     boost in its place let O1 go as IB arrived, before VBN had moved: 125 mV over after a pulse at
*     slow_bcs). At rest XPH2 offers twice what XSH takes, HG sits within ~0.1 V of VDD and XSO1 is
*     off; the branch carries 0.29 uA ---
XQH1 PH    VBN  QHS1  VSS sg13_lv_nmos w=8u l=8u ng=1 m=1
XQH2 QHS1  VBN  QHS2  VSS sg13_lv_nmos w=8u l=8u ng=1 m=1
XQH3 QHS2  VBN  QHS3  VSS sg13_lv_nmos w=8u l=8u ng=1 m=1
XQH4 QHS3  VBN  VSS   VSS sg13_lv_nmos w=8u l=8u ng=1 m=1
XPH  PH  PH  VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XPH2 HG  PH  HGP VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XPG  HGP G1  VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1      ; W/L 1 on G1: ~0.4 uA with G1 at its level, < 0.05 uA 0.1 V above it
XSH  HG  NR  VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=2      ; 0.104 uA, 2 units of XNR
XSHG HG  ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; the least leaky NMOS switch (doc/notes/pd-pulldown-leakage.md)
* the OTA's slew aid (DR21): while MID is below VBG the PMOS pair sends its whole tail into F1 and the
*     mirror's gate G1 starves. A small pair XA1/XA2 on the OTA's inputs, with its own tail (XTA1..5,
*     five MPC units in series, 0.25 uA), compares MID with VBG; XA1's current beyond 3 units of XNR
*     (XSA, 0.156 uA, 5/8 of the tail) flows into XDA, XMA copies it x 6, and XPA takes what of that
*     exceeds XRAB's 0.156 uA (XRAB1..8, MPC units in series): a dead band, as for VBN, that holds XMA's
*     leakage at rest. XPA2 copies XPA into XDA2, and XEA1 on F1 and XEA2 on F2 copy XDA2 x 16 equally
*     (up to ~6.5 uA each), so the mirror keeps ~6.5 uA until MID is within ~20 mV of VBG, and nothing at
*     rest (XA1 then carries half its tail, XSA holds YA near VSS, and XPA is off). The two stages, not
*     one of gain 48: XEA copying XDA x 48 directly leaked 0.93 uA each at rest at fast, 95 C, its gate
*     at the 58 mV that XSA's triode leaves on YA ---
XTA1 TA    IB   TAP1  VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XTA2 TAP1  IB   TAP2  VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XTA3 TAP2  IB   TAP3  VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XTA4 TAP3  IB   TAP4  VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XTA5 TAP4  IB   VDD   VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XA1  YA  INN TA  TA  sg13_lv_pmos w=2u l=1u ng=1 m=1      ; gate on MID: 2 um2 of gate, pA of leakage
XA2  VSS INP TA  TA  sg13_lv_pmos w=2u l=1u ng=1 m=1
XSA  YA  NR  VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=3      ; 0.156 uA, 5/8 of the tail
XDA  YA  YA  VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XMA  PA  YA  VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=6    ; x 6: up to 0.56 uA
XRAB1 PA    IB   RAP1  VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XRAB2 RAP1  IB   RAP2  VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XRAB3 RAP2  IB   RAP3  VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XRAB4 RAP3  IB   RAP4  VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XRAB5 RAP4  IB   RAP5  VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XRAB6 RAP5  IB   RAP6  VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XRAB7 RAP6  IB   RAP7  VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XRAB8 RAP7  IB   VDD   VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XPA  PA  PA  VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XPA2 YA2 PA  VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XDA2 YA2 YA2 VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1    ; l = 2u: at 1u XEA leaked 0.11 uA each at fast, 95 C
XEA1 F1  YA2 VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=16   ; x 16: up to ~6.5 uA
XEA2 F2  YA2 VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=16
.ends ketref_ota
