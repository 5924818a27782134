* ketref_bufl: the VRLOW buffer (0.4 V), PMOS-input single-stage class-AB follower, compensated by its Cdec.
.subckt ketref_bufl VDD VSS INP INN OUT IB
* --- bias: IB is a PMOS diode to VDD; ketref_bias sinks 5 uA out of it
XMPB  IB   IB   VDD  VDD sg13_lv_pmos w=10u l=1u ng=1       ; 5 uA reference diode
XMPT  TS   IB   VDD  VDD sg13_lv_pmos w=40u l=1u ng=4       ; tail 4x = 20 uA; Vsd 0.19 V at slow with 0.4 V in (>= 100 mV)
* --- input pair: bodies on VDD, not on TS: the gate-to-well charge then does not follow TS, which
* cut the kick-back charge by ~25% for the same area. 24 um2 each: sigma(Vos) 0.64 mV from
* A_VT = 2.2 mV*um, and ~5 fC of gate charge for a 67 mV kick (about 0.21 fC per um2).
XMP1  D1   INP  TS   VDD sg13_lv_pmos w=48u l=0.5u ng=4     ; moderate inversion at 10 uA, gm ~0.2 mS
XMP2  D2   INN  TS   VDD sg13_lv_pmos w=48u l=0.5u ng=4
* --- LCMFB loads: 6 x (24u/1u) in series per side = 24u/6u composite, 144 um2, low gm/Id
* (sigma contribution ~0.3 mV referred to the input); gates on the common-mode tap CM
XMN1A D1   CM   N1A  VSS sg13_lv_nmos w=24u l=1u ng=2       ; top segment (saturated)
XMN1B N1A  CM   N1B  VSS sg13_lv_nmos w=24u l=1u ng=2       ; lower segments work in the linear region
XMN1C N1B  CM   N1C  VSS sg13_lv_nmos w=24u l=1u ng=2
XMN1D N1C  CM   N1D  VSS sg13_lv_nmos w=24u l=1u ng=2
XMN1E N1D  CM   N1E  VSS sg13_lv_nmos w=24u l=1u ng=2
XMN1F N1E  CM   VSS  VSS sg13_lv_nmos w=24u l=1u ng=2
XMN2A D2   CM   N2A  VSS sg13_lv_nmos w=24u l=1u ng=2
XMN2B N2A  CM   N2B  VSS sg13_lv_nmos w=24u l=1u ng=2
XMN2C N2B  CM   N2C  VSS sg13_lv_nmos w=24u l=1u ng=2
XMN2D N2C  CM   N2D  VSS sg13_lv_nmos w=24u l=1u ng=2
XMN2E N2D  CM   N2E  VSS sg13_lv_nmos w=24u l=1u ng=2
XMN2F N2E  CM   VSS  VSS sg13_lv_nmos w=24u l=1u ng=2
XR1   D1   CM   VSS rppd w=1u l=120u b=0 m=1                ; R/2 = 31 kOhm: gm1*R/4 ~2.5 (hand estimate); D pole far enough for PM 74 deg
XR2   D2   CM   VSS rppd w=1u l=120u b=0 m=1
* --- output: sink M8 (3 units) driven by D1; M6 (1 unit) driven by D2 feeds the PMOS mirror
XMN8  X8   D1   VSS  VSS sg13_lv_nmos w=3u l=1u ng=1 m=3    ; 3 units, 9u/1u against the loads' 24u/6u: 14 uA quiescent
XMN8C OUT  VBN  X8   VSS sg13_lv_nmos w=18u l=0.5u ng=2 m=3 ; cascode, wide so its fixed gate does not cap the peak sink
XMN6  X6   D2   VSS  VSS sg13_lv_nmos w=3u l=1u ng=1        ; 1 unit: M8/M6 = 3 = M5/M7, balance at D1 = D2
XMN6C G7   VBN  X6   VSS sg13_lv_nmos w=18u l=0.5u ng=2 m=1 ; 1/3 of M8C at the same density: X6 = X8
XMP7  X7   G7   VDD  VDD sg13_lv_pmos w=4u l=0.5u ng=1      ; mirror input, short L: mirror pole > 100 MHz
XMP7C G7   VBP  X7   VDD sg13_lv_pmos w=12u l=0.5u ng=2 m=1 ; low-voltage cascode: M7 sees the Vsd of M5
XMP5  X5   G7   VDD  VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=3  ; source, 3 units
XMP5C OUT  VBP  X5   VDD sg13_lv_pmos w=12u l=0.5u ng=2 m=3 ; cascode, wide for the peak source current
* --- cascode gate bias (5 uA each)
XMPC  VBN  IB   VDD  VDD sg13_lv_pmos w=10u l=1u ng=1       ; 5 uA into the VBN diode
XMNCD VBN  VBN  VSS  VSS sg13_lv_nmos w=1u l=2u ng=1        ; VBN ~0.48 V: X8 ~0.18 V (M8 in saturation, weak inversion)
XMNCS VBP  VBN  VSS  VSS sg13_lv_nmos w=1u l=2u ng=1        ; 5 uA out of the VBP diode
XMPCD VBP  VBP  VDD  VDD sg13_lv_pmos w=2u l=4u ng=1        ; VBP ~VDD-0.83 V: X5 ~VDD-0.3 V
.ends ketref_bufl
