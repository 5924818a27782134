* ketref_bias: one bench current in (IBIAS), five 5 uA references out (IOTA and IBL sink, IBH, IBM and IBT source).

.subckt ketref_bias VDD VSS IBIAS IOTA IBH IBM IBL IBT EN ENB
* --- NMOS: W/L = 1/4 in strong inversion, so the diode rests at Vgs ~0.55 V (typ), in the
*     middle of the IOTA/IBL port range, and Vdsat (0.24 V at slow) stays below the lowest
*     port voltage at slow (1.08 - 0.7 = 0.38 V); W L = 36 um^2 for matching ---
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=3u l=12u ng=1 m=1
XMN1 IOTA  IBIAS VSS VSS sg13_lv_nmos w=3u l=12u ng=1 m=1
XMN2 IBL   IBIAS VSS VSS sg13_lv_nmos w=3u l=12u ng=1 m=1
XMN3 PM    IBIAS VSS VSS sg13_lv_nmos w=3u l=12u ng=1 m=1
* --- PMOS master diode and its outputs: W/L = 2, Vsg ~0.6 V (0.64 V at slow), so MN3's
*     drain rests near MN0's Vgs (same Vds, no NMOS output-conductance error) and the
*     outputs (Vsd 0.53 V at slow with the port at 0.55 V) keep > 0.3 V over Vdsat;
*     W L = 128 um^2 ---
XMP0 PM    PM    VDD VDD sg13_lv_pmos w=16u l=8u ng=1 m=1
XMP1 IBH   PM    VDD VDD sg13_lv_pmos w=16u l=8u ng=1 m=1
XMP2 IBM   PM    VDD VDD sg13_lv_pmos w=16u l=8u ng=1 m=1
XMP3 IBT   PM    VDD VDD sg13_lv_pmos w=16u l=8u ng=1 m=1      ; 5 uA into the mux's follower bias diode
* --- power-down (EN low, ENB high): every diode's gate to its off rail. IBIAS to VSS sinks the chip's
*     bias current and turns the NMOS mirror off; PM to VDD turns the PMOS mirror off; the far ends are
*     the blocks' own diodes, switched from here because the drawn buffers must not change: the OTA's
*     and bufl's PMOS diodes (IOTA, IBL) to VDD, bufh's, bufm's and the mux's NMOS diodes (IBH, IBM,
*     IBT) to VSS. Each carries no more than the 5 uA of its port. Off, at fast, 95 C with 0.55 V
*     across, the PMOS 1u/0.5u and the NMOS 0.3u/0.13u each leak 0.46 nA (1u/0.5u: 12 nA, the ff
*     model's longer NMOS leak more), < 0.01% of 5 uA ---
XSN0 IBIAS ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; the chip's bias current sinks here
XSPM PM    EN  VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XSPO IOTA  EN  VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XSPL IBL   EN  VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XSNH IBH   ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XSNM IBM   ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XSNT IBT   ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends ketref_bias
