* ketref_bufh -- VRHIGH buffer (0.8 V in/out), single stage, class AB, load-compensated by Cdec.
* Ports: VDD VSS INP INN OUT IB. The follower loop is closed outside the cell (OUT tied to INN in
* ketref.spice), so a bench can break it at INN.
*
* Topology: folded (design review DR4). The NMOS pair's drains A1/A2 sit on PMOS current sources
* near VDD (Vsd ~0.2 V), so the pair keeps ~0.4 V of Vds at slow; PMOS common-gate devices fold the
* signal down into the same NMOS LCMFB loads and output stage as ketref_bufl: loads' gates at the
* midpoint CM of two rppd halves between D1 and D2, D1 drives the sink M8, D2 drives M6 whose
* current the PMOS mirror M7:M5 (1:3) returns as the source. gm_eff = gm1*R/4*(gm8 + 3*gm6).
* The output PMOS has only 0.28 V at 1.08 V (0.8 V out), so it is not cascoded: it is a long device
* (L = 2 um) for gain and runs in weak inversion (Vdsat ~0.1 V); the NMOS side is cascoded.
* NMOS ratios are built from L = 1 um units (see ketref_bufl: the kit's NMOS Vth depends on L).
* Quiescent at typ: sources 2 x 17 (tail 17, fold 2 x 9) + output 8 + M6/M7 3 + bias 15 uA, plus
* the 5 uA IB diode.
*
.subckt ketref_bufh VDD VSS INP INN OUT IB
* --- bias: IB is an NMOS diode to VSS; ketref_bias sources 5 uA into it
XMNB  IB   IB   VSS  VSS sg13_lv_nmos w=5u l=2u ng=1        ; 5 uA reference diode
XMNT  TS   IB   VSS  VSS sg13_lv_nmos w=16u l=2u ng=4       ; tail 3.2x = 16 uA
* --- input pair, weak inversion: 60 um2 each for sigma(Vos) 0.71 mV from A_VT = 3.9 mV*um
XMN1  A1   INP  TS   VSS sg13_lv_nmos w=60u l=1u ng=4
XMN2  A2   INN  TS   VSS sg13_lv_nmos w=60u l=1u ng=4
* --- fold: PMOS sources (15 uA each, 288 um2, Vdsat ~0.2 V at slow; ~0.25 mV referred to the input)
XMPS1 A1   VBS  VDD  VDD sg13_lv_pmos w=48u l=6u ng=4
XMPS2 A2   VBS  VDD  VDD sg13_lv_pmos w=48u l=6u ng=4
XMPF1 D1   VBF  A1   VDD sg13_lv_pmos w=16u l=0.5u ng=2     ; common-gate fold device, ~10 uA quiescent
XMPF2 D2   VBF  A2   VDD sg13_lv_pmos w=16u l=0.5u ng=2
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
XR1   D1   CM   VSS rppd w=1u l=200u b=0 m=1                ; R/2 = 52 kOhm: gm1*R/4 ~4.5 (hand estimate) with the small output current
XR2   D2   CM   VSS rppd w=1u l=200u b=0 m=1
* --- output: sink M8 (3 units) driven by D1; M6 (1 unit) driven by D2 feeds the PMOS mirror
XMN8  X8   D1   VSS  VSS sg13_lv_nmos w=1.8u l=1u ng=1 m=3  ; 3 units: 8 uA quiescent, small gate for the D pole
XMN8C OUT  VBN  X8   VSS sg13_lv_nmos w=10.8u l=0.5u ng=2 m=3 ; cascode, wide for the peak sink
XMN6  X6   D2   VSS  VSS sg13_lv_nmos w=1.8u l=1u ng=1      ; 1 unit: M8/M6 = 3 = M5/M7
XMN6C G7   VBN  X6   VSS sg13_lv_nmos w=10.8u l=0.5u ng=2 m=1 ; same density as M8C: X6 = X8
XMP7  G7   G7   VDD  VDD sg13_lv_pmos w=5u l=2u ng=1        ; plain diode: no room for a cascode on the M5 side
XMP5  OUT  G7   VDD  VDD sg13_lv_pmos w=5u l=2u ng=1 m=3    ; source, 3 units, L = 2 um for gain (0.28 V at slow)
* --- bias (5 uA each)
XMNBS VBS  IB   VSS  VSS sg13_lv_nmos w=5u l=2u ng=1        ; 5 uA out of the VBS diode
XMPBS VBS  VBS  VDD  VDD sg13_lv_pmos w=16u l=6u ng=1       ; VBS: the sources mirror it 3x (15 uA)
XMNBF VBF  IB   VSS  VSS sg13_lv_nmos w=5u l=2u ng=1        ; 5 uA out of the VBF diode
XMPBF VBF  VBF  VDD  VDD sg13_lv_pmos w=1u l=3u ng=1        ; VBF: A1/A2 ~VDD-0.3 V, sources keep ~90 mV over Vdsat at slow
XMPBN VBN  VBS  VDD  VDD sg13_lv_pmos w=16u l=6u ng=1       ; 5 uA into the VBN diode
XMNBN VBN  VBN  VSS  VSS sg13_lv_nmos w=1u l=6u ng=1        ; VBN ~0.63 V: X8 ~0.32 V
.ends ketref_bufh
