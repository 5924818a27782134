* ketref_bufh: the VRHIGH buffer (0.8 V), folded NMOS-input single-stage class-AB follower, compensated by its Cdec.
.subckt ketref_bufh VDD VSS INP INN OUT IB
* --- bias: IB is an NMOS diode to VSS; ketref_bias sources 5 uA into it. Every NMOS current
*     source below is a unit of this diode (5u/2u at 5 uA)
XMNB  IB   IB   VSS  VSS sg13_lv_nmos w=5u l=2u ng=1        ; 5 uA reference diode
XMNT  TS   IB   VSS  VSS sg13_lv_nmos w=5u l=2u ng=1 m=3    ; tail, 3 units = 15 uA
* --- input pair, weak inversion: 60 um2 each for sigma(Vos) 0.71 mV from A_VT = 3.9 mV*um
XMN1  A1   INP  TS   VSS sg13_lv_nmos w=60u l=1u ng=4
XMN2  A2   INN  TS   VSS sg13_lv_nmos w=60u l=1u ng=4
* --- fold: PMOS sources, 3 units of the VBS diode (15 uA: 7.5 uA pair + 7.5 uA fold). At 1.08 V
*     the pair's drains A1/A2 have a window of ~0.45 V between the pair's source (0.8 V - Vgs,
*     0.64 V at ff, 95 C) and VDD, to share between the pair's and the sources' Vdsat: L = 2 um
*     keeps the sources' Vdsat <= 0.2 V at 95 C (96 um2 each; gm about gm1, ~0.2 mV at the input)
XMPS1 A1   VBS  VDD  VDD sg13_lv_pmos w=16u l=2u ng=2 m=3
XMPS2 A2   VBS  VDD  VDD sg13_lv_pmos w=16u l=2u ng=2 m=3
XMPF1 D1   VBF  A1   VDD sg13_lv_pmos w=16u l=0.5u ng=2     ; common-gate fold device, 7.5 uA
XMPF2 D2   VBF  A2   VDD sg13_lv_pmos w=16u l=0.5u ng=2     ; (same density as the VBF diode MPBF)
* --- LCMFB loads: 6 x (24u/1u) in series per side = 24u/6u composite, 144 um2
XMN1A D1   CM   N1A  VSS sg13_lv_nmos w=24u l=1u ng=2       ; top segment (saturated)
XMN1B N1A  CM   N1B  VSS sg13_lv_nmos w=24u l=1u ng=2       ; lower segments in the linear region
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
XR1   D1   CM   VSS rppd w=1u l=215u b=0 m=1                ; R/2 = 56 kOhm: GBW with Cdec + 4 pF >= 4.9 MHz at slow_hot (5.26 MHz extracted) against PM at fast_cold (71.8 deg)
XR2   D2   CM   VSS rppd w=1u l=215u b=0 m=1
* --- output: sink M8 (3 units) driven by D1; M6 (1 unit) driven by D2 feeds the PMOS mirror
XMN8  X8   D1   VSS  VSS sg13_lv_nmos w=1.8u l=1u ng=1 m=3  ; 3 units: 8 uA quiescent, small gate for the D pole
XMN8C OUT  VBN  X8   VSS sg13_lv_nmos w=10.8u l=0.5u ng=2 m=3 ; cascode, wide for the peak sink
XMN6  X6   D2   VSS  VSS sg13_lv_nmos w=1.8u l=1u ng=1      ; 1 unit: M8/M6 = 3 = M5/M7
XMN6C G7   VBN  X6   VSS sg13_lv_nmos w=10.8u l=0.5u ng=2 m=1 ; same density as M8C: X6 = X8
XMP7  G7   G7   VDD  VDD sg13_lv_pmos w=8u l=2u ng=1        ; plain diode, one M5 unit: no room for a cascode on the M5 side
XMP5  OUT  G7   VDD  VDD sg13_lv_pmos w=8u l=2u ng=1 m=3    ; source, 3 units; 8u (not 5u) lowers Vdsat to 0.18 V at 95 C: gm/gds at 0.28 V of Vsd sets the loop gain
* --- bias (5 uA each). A1/A2 and X8/X6 are set by an rppd drop, not by a diode's overdrive,
*     which moved 0.3 V over the corners (design note "bufh: the pair in triode at fast, 1.08 V"):
*     A1 = VDD - 5 uA x RBF (the VBF diode matches the fold devices' density), X8 = 5 uA x RBN
*     (the VBN diode matches the cascodes' density)
XMPBS VBS  VBS  VDD  VDD sg13_lv_pmos w=16u l=2u ng=2       ; VBS diode, 1 unit of the sources
XMNBS VBS  IB   VSS  VSS sg13_lv_nmos w=5u l=2u ng=1        ; 5 uA out of the VBS diode
XRBF  VDD  SBF  VSS rppd w=1u l=200u b=0 m=1                ; 52 kOhm: A1/A2 at VDD - 0.26 V
XMPBF VBF  VBF  SBF  VDD sg13_lv_pmos w=8u l=0.5u ng=1      ; VBF diode, half a fold device at 5 uA
XMNBF VBF  IB   VSS  VSS sg13_lv_nmos w=5u l=2u ng=1        ; 5 uA out of the VBF diode
XMPBN VBN  VBS  VDD  VDD sg13_lv_pmos w=16u l=2u ng=2       ; 5 uA into the VBN diode
XMNBN VBN  VBN  SBN  VSS sg13_lv_nmos w=10.8u l=0.5u ng=2   ; VBN diode, one cascode unit
XRBN  SBN  VSS  VSS rppd w=1u l=200u b=0 m=1                ; 52 kOhm: X8/X6 at 0.26 V
.ends ketref_bufh
