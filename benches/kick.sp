* ketref kick bench (row 3, 150 ns stretch; DR2, DR6): 12 back-to-back 4 pF DAC kicks through every transition
.include spice/ketref.spice
.include benches/inputs.inc
.include benches/normal_mode.inc
VDD vdd 0 {vdd}

.param t0=3u tp=250n tg=2n tr=0.2n tpw={tp-tg-tr}
* the DAC cap (top plate 'dac') and its three switches, sized at slow (1.08 V, -40 C) for 0.6 V:
* 80/0.13 N with 160/0.13 P; the measurement fails the run unless the cap has covered 90% of its step
* within 20 ns of each kick
XCdac dac 0 cap_cmim w=51.6u l=51.6u m=1
XSNH vrhigh ph_h dac 0 sg13_lv_nmos w=80u l=0.13u ng=16
XSPH vrhigh phb_h dac vdd sg13_lv_pmos w=160u l=0.13u ng=32
XSNM vrmid ph_m dac 0 sg13_lv_nmos w=80u l=0.13u ng=16
XSPM vrmid phb_m dac vdd sg13_lv_pmos w=160u l=0.13u ng=32
XSNL vrlow ph_l dac 0 sg13_lv_nmos w=80u l=0.13u ng=16
XSPL vrlow phb_l dac vdd sg13_lv_pmos w=160u l=0.13u ng=32
* phases: slot k lasts from t0 + k tp to t0 + (k+1) tp - tg; H in slots 0, 4, 6, 10; M in 1, 3, 7, 9;
* L before t0 (the pre-charge) and in slots 2, 5, 8, 11. Two pulse trains in series add; the
* complements are ideal inverters.
VPH1 ph_h ph_h2 PULSE(0 {vdd} {t0+0*tp} {tr} {tr} {tpw} {6*tp} 2)
VPH2 ph_h2 0 PULSE(0 {vdd} {t0+4*tp} {tr} {tr} {tpw} {6*tp} 2)
VPM1 ph_m ph_m2 PULSE(0 {vdd} {t0+1*tp} {tr} {tr} {tpw} {6*tp} 2)
VPM2 ph_m2 0 PULSE(0 {vdd} {t0+3*tp} {tr} {tr} {tpw} {6*tp} 2)
VPL0 ph_l ph_l2 PWL(0 {vdd} {t0-tg-tr} {vdd} {t0-tg} 0)
VPL1 ph_l2 ph_l3 PULSE(0 {vdd} {t0+2*tp} {tr} {tr} {tpw} {6*tp} 2)
VPL2 ph_l3 0 PULSE(0 {vdd} {t0+5*tp} {tr} {tr} {tpw} {6*tp} 2)
BPHB_H phb_h 0 V={vdd}-v(ph_h)
BPHB_M phb_m 0 V={vdd}-v(ph_m)
BPHB_L phb_l 0 V={vdd}-v(ph_l)
.save v(vrhigh) v(vrmid) v(vrlow) v(xk.vota) v(dac) v(ph_h) v(ph_m) v(ph_l)

.control
tran 0.1n 6.01u 0 0.5n
linearize
let vota = v(xk.vota)
let ph_h = v(ph_h)
let ph_m = v(ph_m)
let ph_l = v(ph_l)
set wr_singlescale
set wr_vecnames
wrdata kick.wav vrhigh vrmid vrlow vota dac ph_h ph_m ph_l
.endc
.end
