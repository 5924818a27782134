* ketref_bufm: the VRMID buffer (0.6 V), NMOS-input (weak inversion) single-stage class-AB follower, compensated by its Cdec.
.subckt ketref_bufm VDD VSS INP INN OUT IB
* --- bias: IB is an NMOS diode to VSS; ketref_bias sources 5 uA into it
XMNB  IB   IB   VSS  VSS sg13_lv_nmos w=5u l=2u ng=1        ; 5 uA reference diode
XMNT  TS   IB   VSS  VSS sg13_lv_nmos w=20u l=2u ng=4       ; tail 4x = 20 uA, same L as the diode
* --- input pair, weak inversion (0.17 uA/sq): 60 um2 each for sigma(Vos) 0.71 mV from
* A_VT = 3.9 mV*um; gate charge ~3 fC for the 33 mV VRMID kick
XMN1  D1   INP  TS   VSS sg13_lv_nmos w=60u l=1u ng=4
XMN2  D2   INN  TS   VSS sg13_lv_nmos w=60u l=1u ng=4
* --- LCMFB loads: 4 x (40u/1u) in series = 40u/4u composite, 160 um2 of PMOS (A_VT 2.2 mV*um),
* moderate inversion: ~0.15 mV referred to the input
XMP1A D1   CM   P1A  VDD sg13_lv_pmos w=40u l=1u ng=2       ; top segment (saturated)
XMP1B P1A  CM   P1B  VDD sg13_lv_pmos w=40u l=1u ng=2       ; lower segments in the linear region
XMP1C P1B  CM   P1C  VDD sg13_lv_pmos w=40u l=1u ng=2
XMP1D P1C  CM   VDD  VDD sg13_lv_pmos w=40u l=1u ng=2
XMP2A D2   CM   P2A  VDD sg13_lv_pmos w=40u l=1u ng=2
XMP2B P2A  CM   P2B  VDD sg13_lv_pmos w=40u l=1u ng=2
XMP2C P2B  CM   P2C  VDD sg13_lv_pmos w=40u l=1u ng=2
XMP2D P2C  CM   VDD  VDD sg13_lv_pmos w=40u l=1u ng=2
XR1   D1   CM   VSS rppd w=1u l=120u b=0 m=1                ; R/2 = 31 kOhm: gm1*R/4 ~3 (hand estimate)
XR2   D2   CM   VSS rppd w=1u l=120u b=0 m=1
* --- output: source M5 (3 units) driven by D1; M6 (1 unit) driven by D2 feeds the NMOS mirror
XMP5  X5   D1   VDD  VDD sg13_lv_pmos w=5u l=1u ng=1 m=3    ; 3 units of the loads' 1 um segment: 19 uA quiescent
XMP5C OUT  VBP  X5   VDD sg13_lv_pmos w=30u l=0.5u ng=2 m=3 ; cascode, wide so its fixed gate does not cap the peak source
XMP6  X6   D2   VDD  VDD sg13_lv_pmos w=5u l=1u ng=1        ; 1 unit: M5/M6 = 3 = M8/M7, balance at D1 = D2
XMP6C G7   VBP  X6   VDD sg13_lv_pmos w=30u l=0.5u ng=2 m=1 ; 1/3 of M5C at the same density: X6 = X5
XMN7  G7   G7   VSS  VSS sg13_lv_nmos w=8u l=2u ng=1        ; 16 um2: the M7:M8 mismatch stays < 0.3 mV at the input
XMN8  X8   G7   VSS  VSS sg13_lv_nmos w=8u l=2u ng=1 m=3    ; sink, 3 units; mirror pole ~60 MHz
XMN8C OUT  VBN  X8   VSS sg13_lv_nmos w=32u l=0.5u ng=2 m=3 ; cascode, wide for the peak sink
* --- cascode gate bias (5 uA each). VBN is a replica stack of M7 and M8C at their own density, so
* X8 follows V(G7) = Vds(M7) over the corners (M7 is a plain diode, M8 must see the same Vds)
XMNC  VBP  IB   VSS  VSS sg13_lv_nmos w=5u l=2u ng=1        ; 5 uA out of the VBP diode
XMPCD VBP  VBP  VDD  VDD sg13_lv_pmos w=2u l=2.5u ng=1      ; VBP ~VDD-0.7 V: M5 keeps ~0.25 V (~95 mV over Vdsat at slow)
XMPCS VBN  VBP  VDD  VDD sg13_lv_pmos w=2u l=2.5u ng=1      ; 5 uA into the VBN stack
XMNCD VBN  VBN  XB1  VSS sg13_lv_nmos w=25u l=0.5u ng=2     ; replica of one M8C unit at 5/6.3 of its current
XMNCE XB1  XB1  VSS  VSS sg13_lv_nmos w=6.3u l=2u ng=1      ; replica of M7 at 5/6.3 of its current
.ends ketref_bufm
