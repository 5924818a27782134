* ketref_pd: power-down control: EN buffered into ENI/ENB, the bias filters' start-up boost BST, the pull-downs of VOTA and the references.
.subckt ketref_pd VDD VSS EN ENI ENB BST VOTA VRHIGH VRMID VRLOW
* --- EN's buffer: ENB = not EN, ENI = not ENB ---
XNB ENB EN  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPB ENB EN  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNI ENI ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPI ENI ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* --- start-up boost: BST = ENI and not(TD), high from EN's rise until TD, ENI through RT into CT,
*     crosses the rising threshold VH of the Schmitt trigger XS*: t = RT CT ln(VDD / (VDD - VH)), with
*     VH ~0.6 to 0.65 VDD, ~1 RT CT. RT CT = 260 kOhm x 5.6 pF = 1.45 us: BST lasts 1.38 us at typ (pd
*     bench), longer at slow (rppd and cap_cmim each +10%) and shorter at fast (-10% each); the
*     threshold is a fixed share of VDD, so the supply moves it little. The boost it drives (ketref_ota)
*     needs ~0.8 us to charge VBN and VBC and settles them at their own levels, so a longer BST costs
*     only wake time. While EN is low XTR empties CT at once, so a short power-down re-arms the boost.
*     No static current in either state: CT sits at VDD or at VSS ---
XRT ENI TD  VSS rppd w=1u l=1000u b=0 m=1                  ; ~260 kOhm
XCT TD  VSS cap_cmim w=61u l=61u m=1                        ; ~5.6 pF
XTR TD  ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1      ; empties CT while EN is low
* Schmitt trigger, not a plain inverter: TD ramps for a microsecond, and a plain inverter's chain of
* gates crossing their thresholds together stopped the transient on 'timestep too small' in 4 of 8
* runs (doc/notes/pd-one-shot-threshold.md); the feedback devices XSP3/XSN3 make TDB snap, and XCTB
* (~30 fF of gate) gives the snap a few ns: with only the devices' own fF on TDB the transient still
* stopped in the snap now and then (pd at fast, O1 started at VDD)
XSP1 P1  TD  VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XSP2 TDB TD  P1  VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XSP3 P1  TDB VSS VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XSN1 TDB TD  N1  VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XSN2 N1  TD  VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XSN3 N1  TDB VDD VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XCTB TDB VSS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1        ; MOS capacitor on TDB
* BST = ENI and TDB: a NAND and an inverter
XGP1 BSB ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGP2 BSB TDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGN1 BSB ENI GN  VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XGN2 GN  TDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* BST's driver: L = 1u gives its edges a few ns, so the boost's switches in the OTA open gently
XBP BST BSB VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XBN BST BSB VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
* --- pull-downs to VSS while EN is low, 0.3u/0.13u: ~60 uA at slow with 0.8 V across, so each empties
*     its node's 20 pF (VOTA: the ladder's Cu) in ~0.3 us, and 0.56 nA of leakage at fast, 95 C with
*     0.8 V across in normal mode (1u/1u leaked 13 nA: the ff model's long devices leak more than its
*     short ones); on a buffer's output (~1 kOhm) that is < 1 uV ---
XNO VOTA   ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XNH VRHIGH ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XNM VRMID  ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XNL VRLOW  ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends ketref_pd
