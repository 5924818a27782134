* ketref_tmux: analog test mux: tap switches, guarded T-switches to ATEST_F and ATEST_S, the off middle nodes'
* followers, switch drivers, pad clamps.

.subckt ketref_tmux VDD VSS TAPH TAPM TAPL INH INM INL OUTH OUTM OUTL ATEST_F ATEST_S
+ TAP_EN_H TAP_EN_M TAP_EN_L FRC_EN_H FRC_EN_M FRC_EN_L SNS_EN_H SNS_EN_M SNS_EN_L IBT
* the followers' bias: ketref_bias sources 5 uA into this NMOS diode (off with EN low: ketref_bias pulls
* IBT to VSS). Each follower mirrors its tail and output currents from it, at L = 2u as here.
XMNT IBT IBT VSS VSS sg13_lv_nmos w=5u l=2u ng=1 m=1

* ---- the off middle nodes' holds (DR18): one follower of its own OUTx per buffer drives both of its
* middle nodes (through their shunts) while their paths are off. A middle node held at OUTx itself took
* the outer switch's leakage out of the reference (~0.9 uA at fast with ATEST_S at VSS: 0.88 mV on VRMID
* through the buffer's ~1 kOhm); held by a follower, that current comes from the follower, and the
* reference feeds only the inner switch, at ~0 V across it and Vgs <= -0.4 V (pA at fast).
* H at 0.8 V and M at 0.6 V: NMOS input pair (ketref_tmux_foln); L at 0.4 V: PMOS input pair
* (ketref_tmux_folp). Inputs are gates on the references: no DC current from them.
XHLH OUTH hlh IBT VDD VSS ketref_tmux_foln
XHLM OUTM hlm IBT VDD VSS ketref_tmux_foln
XHLL OUTL hll IBT VDD VSS ketref_tmux_folp

* ---- pads: first ESD stage at the pad, series rppd, then the lv switches as second stage ----
* hv grounded-gate NMOS to VSS and gate-to-VDD PMOS to VDD; both off (Vgs = 0) in use, hv threshold
* keeps their leakage into the sense path far below the 30 nA budget at fast.
XCNF ATEST_F VSS VSS VSS sg13_hv_nmos w=40u l=0.6u ng=4 m=1
XCPF ATEST_F VDD VDD VDD sg13_hv_pmos w=40u l=0.6u ng=4 m=1
XCNS ATEST_S VSS VSS VSS sg13_hv_nmos w=40u l=0.6u ng=4 m=1
XCPS ATEST_S VDD VDD VDD sg13_hv_pmos w=40u l=0.6u ng=4 m=1
* 8u x 9u rppd ~ 300 Ohm: limits ESD current into the lv junctions behind it; wide for current
* density. In the sense path it is 300 of the 1500 Ohm budget.
XRF ATEST_F atf VSS rppd w=8u l=9u b=0 m=1
XRS ATEST_S ats VSS rppd w=8u l=9u b=0 m=1

* ---- buffer H (tap VOTA, 0.8 V) ----
* tap: carries no DC (buffer gate); Ron 2.7 kOhm at slow at 0.8 V (3.3 kOhm for M at 0.6 V), x C(INx)
* ~0.4 pF = 1.3 ns << 20 ns; wider than needed for speed so its thermal noise stays small (~2 kOhm at typ).
XTAPH TAPH INH taph_on taph_onb VDD VSS ketref_tmux_tg wn=5u wp=10u ngn=1 ngp=2
* force T: no DC current, small gates (leakage, kick coupling); ~10 kOhm per gate at slow 0.62 V is
* fine for a path that carries only leakage (V(INx) - V(ATEST_F) is microvolts)
XFOH atf fmh frch_on frch_onb VDD VSS ketref_tmux_tg wn=2u wp=4u ngn=1 ngp=1
XFIH fmh INH frch_on frch_onb VDD VSS ketref_tmux_tg wn=2u wp=4u ngn=1 ngp=1
* force middle shunt to bufh's hold hlh (not VSS, DR1; not OUTH, DR18): it carries only the outer force
* gate's leakage (~50 nA at fast with ATEST_F at VSS), a few kOhm is < 1 mV: minimum-ish TG
XFSH fmh hlh fshh_on fshh_onb VDD VSS ketref_tmux_tg wn=1u wp=2u ngn=1 ngp=1
* sense T: carries the tester current; two gates ~400 Ohm each at slow 0.62 V + ~330 Ohm rppd = 1.1 kOhm
* <= 1.5 kOhm (row 4: 0.8 V / 10 MOhm x 1.5 kOhm = 0.12 mV)
XSIH OUTH smh snsh_on snsh_onb VDD VSS ketref_tmux_tg wn=40u wp=80u ngn=4 ngp=8
XSOH smh ats snsh_on snsh_onb VDD VSS ketref_tmux_tg wn=40u wp=80u ngn=4 ngp=8
* sense middle shunt to bufh's hold hlh: carries the outer sense gate's whole leakage, up to ~1 uA at fast
* with ATEST_S at VSS; 2u/4u keeps the middle within ~5 mV of hlh there (1u/2u: ~9 mV). Its own gate
* current lands on hlh, not on the reference.
XSSH smh hlh sshh_on sshh_onb VDD VSS ketref_tmux_tg wn=2u wp=4u ngn=1 ngp=1
* load swap (doc/attempts/refread-dist-3.md): while its sense path is off, OUTH feeds a dummy sink of
* half the tester's current, which stops as the sense path closes, so a reference read changes the
* buffer's output current by half the tester's (its ~1/gm_eff: doc/notes/refread-dist.md), and a read
* with ATEST_S unloaded moves it as much the other way. Switched at its gate, between IBT and VSS: a
* series switch on the reference would leak from it at fast when off.
XDKH OUTH gdh VSS VSS sg13_lv_nmos w=0.5u l=44u ng=1 m=1   ; 41 nA at typ, 38 at fast, 46 at slow (op of the mirror alone): half the tester's 80 nA at 0.8 V
XGDH IBT gdh sshh_on sshh_onb VDD VSS ketref_tmux_tg wn=0.5u wp=1u ngn=1 ngp=1 ; the sink's gate on IBT while the shunt is on
XGOH gdh sshh_onb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; and at VSS while the sense path conducts
XDTH TAP_EN_H taph_on taph_onb VDD VSS ketref_tmux_drvtap
XDFH FRC_EN_H frch_on frch_onb fshh_on fshh_onb VDD VSS ketref_tmux_drvfrc
XDSH SNS_EN_H snsh_on snsh_onb sshh_on sshh_onb VDD VSS ketref_tmux_drvsns

* ---- buffer M (tap T06, 0.6 V): same sizes as H ----
XTAPM TAPM INM tapm_on tapm_onb VDD VSS ketref_tmux_tg wn=5u wp=10u ngn=1 ngp=2
XFOM atf fmm frcm_on frcm_onb VDD VSS ketref_tmux_tg wn=2u wp=4u ngn=1 ngp=1
XFIM fmm INM frcm_on frcm_onb VDD VSS ketref_tmux_tg wn=2u wp=4u ngn=1 ngp=1
XFSM fmm hlm fshm_on fshm_onb VDD VSS ketref_tmux_tg wn=1u wp=2u ngn=1 ngp=1
XSIM OUTM smm snsm_on snsm_onb VDD VSS ketref_tmux_tg wn=40u wp=80u ngn=4 ngp=8
XSOM smm ats snsm_on snsm_onb VDD VSS ketref_tmux_tg wn=40u wp=80u ngn=4 ngp=8
XSSM smm hlm sshm_on sshm_onb VDD VSS ketref_tmux_tg wn=2u wp=4u ngn=1 ngp=1
* load swap (doc/attempts/refread-dist-3.md): while its sense path is off, OUTM feeds a dummy sink of
* half the tester's current, which stops as the sense path closes, so a reference read changes the
* buffer's output current by half the tester's (its ~1/gm_eff: doc/notes/refread-dist.md), and a read
* with ATEST_S unloaded moves it as much the other way. Switched at its gate, between IBT and VSS: a
* series switch on the reference would leak from it at fast when off.
XDKM OUTM gdm VSS VSS sg13_lv_nmos w=0.5u l=60u ng=1 m=1   ; 31 nA at typ, 28 at fast, 36 at slow: half the tester's 60 nA at 0.6 V
XGDM IBT gdm sshm_on sshm_onb VDD VSS ketref_tmux_tg wn=0.5u wp=1u ngn=1 ngp=1 ; the sink's gate on IBT while the shunt is on
XGOM gdm sshm_onb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; and at VSS while the sense path conducts
XDTM TAP_EN_M tapm_on tapm_onb VDD VSS ketref_tmux_drvtap
XDFM FRC_EN_M frcm_on frcm_onb fshm_on fshm_onb VDD VSS ketref_tmux_drvfrc
XDSM SNS_EN_M snsm_on snsm_onb sshm_on sshm_onb VDD VSS ketref_tmux_drvsns

* ---- buffer L (tap MID, 0.4 V): at 0.4 V the NMOS carries it ----
* tap: NMOS only 1u x 1u. An on NMOS with its gate at VDD and its channel at 0.4 V tunnels ~0.6 nA/um^2
* of gate current into the channel at fast (ff, 1.32 V, 95 C), and all of it lands on MID (25 uV/nA on
* VRHIGH - VRLOW, DR19: the loop holds MID, so the current moves VOTA - MID through the two upper units):
* a 5u gate put 3.4 nA there. 1 um^2 leaves 0.95 nA from the whole mux at fast;
* Ron 7 kOhm at slow 0.4 V is still ~3 ns with C(INL). PMOS kept at 10u for typ/fast (its gate
* current at Vsg = 0.4 V is pA).
XTAPL TAPL INL tapl_on tapl_onb VDD VSS ketref_tmux_tg wn=1u wp=10u ngn=1 ngp=2
XFOL atf fml frcl_on frcl_onb VDD VSS ketref_tmux_tg wn=2u wp=4u ngn=1 ngp=1
XFIL fml INL frcl_on frcl_onb VDD VSS ketref_tmux_tg wn=2u wp=4u ngn=1 ngp=1
XFSL fml hll fshl_on fshl_onb VDD VSS ketref_tmux_tg wn=1u wp=2u ngn=1 ngp=1
XSIL OUTL sml snsl_on snsl_onb VDD VSS ketref_tmux_tg wn=40u wp=80u ngn=4 ngp=8
XSOL sml ats snsl_on snsl_onb VDD VSS ketref_tmux_tg wn=40u wp=80u ngn=4 ngp=8
XSSL sml hll sshl_on sshl_onb VDD VSS ketref_tmux_tg wn=2u wp=4u ngn=1 ngp=1
* no load swap on VRLOW: its read moves it 13 to 24 uV with the tester (its 40 nA, and the off
* branches' leakage into the on sense path flows the other way at fast), and a sink would only add to
* its move under an unloaded ATEST_S (doc/attempts/refread-dist-3.md)
XDTL TAP_EN_L tapl_on tapl_onb VDD VSS ketref_tmux_drvtap
XDFL FRC_EN_L frcl_on frcl_onb fshl_on fshl_onb VDD VSS ketref_tmux_drvfrc
XDSL SNS_EN_L snsl_on snsl_onb sshl_on sshl_onb VDD VSS ketref_tmux_drvsns
.ends ketref_tmux

* Transmission gate A-B, on when G = VDD and GB = VSS. L = 1 um (DR8). NMOS body VSS, PMOS body VDD.
.subckt ketref_tmux_tg A B G GB VDD VSS wn=2u wp=4u ngn=1 ngp=1
XN A G B VSS sg13_lv_nmos w={wn} l=1u ng={ngn} m=1
XP A GB B VDD sg13_lv_pmos w={wp} l=1u ng={ngp} m=1
.ends ketref_tmux_tg

* Delay: C -> D, non-inverting, ~5 ns at typ on both edges. Inverter, rppd 25 kOhm (0.5u x 48u,
* ~96 squares), cap_cmim 14u x 14u (~0.3 pF): tau ~7 ns; the second inverter squares the ramp up.
.subckt ketref_tmux_dly C D VDD VSS
XN1 x C VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP1 x C VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR1 x y VSS rppd w=0.5u l=48u b=0 m=1
XC1 y VSS cap_cmim w=14u l=14u m=1
XN2 D y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP2 D y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends ketref_tmux_dly

* Tap driver: ON/ONB = C and delayed C. Turn-off follows C's fall within two gate delays; turn-on waits
* for the RC delay, so a tap closes only after the test paths it replaces have opened.
.subckt ketref_tmux_drvtap C ON ONB VDD VSS
XD C cd VDD VSS ketref_tmux_dly
* NAND(C, cd) -> nb (low = on)
XNA1 nb C n1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNA2 n1 cd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPA1 nb C VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPA2 nb cd VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* ON = not nb: drives 5u x 1u NMOS gate
XNO ON nb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPO ON nb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* ONB = buffered nb: drives 10u x 1u PMOS gate
XNI nbi nb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XPI nbi nb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNB ONB nbi VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPB ONB nbi VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends ketref_tmux_drvtap

* Sense-path driver: series gates ON/ONB = C and delayed C (slow on, fast off); middle-node shunt
* SH/SHB = not C and not delayed C (on only after the series gates are off, off before they turn on).
.subckt ketref_tmux_drvsns C ON ONB SH SHB VDD VSS
XD C cd VDD VSS ketref_tmux_dly
* NAND(C, cd) -> nb (low = series on)
XNA1 nb C n1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNA2 n1 cd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPA1 nb C VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPA2 nb cd VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* pre-drivers nbp = not nb, nbq = nb, then final stages for the two sense TGs' 80 um of NMOS gate and
* 160 um of PMOS gate (L = 1 um; ~0.4 pF and ~0.8 pF): ON = not nbq (3 stages), ONB = not nbp (2 stages);
* ~1 ns edges at slow, well inside the RC delay that separates turn-off from turn-on
XNP1 nbp nb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPP1 nbp nb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNP2 nbq nbp VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPP2 nbq nbp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNO ON nbq VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XPO ON nbq VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XNB ONB nbp VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XPB ONB nbp VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
* NOR(C, cd) -> SH (high = shunt on); SHB = not SH. The sense shunt's gates are 2u/4u: small stages.
XNR1 SH C VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNR2 SH cd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XPR1 SH C p1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XPR2 p1 cd VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNS SHB SH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XPS SHB SH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends ketref_tmux_drvsns

* Force-path driver: as the sense-path driver, for the two force TGs' 4 um of NMOS gate and 8 um of
* PMOS gate (~20 fF and ~40 fF): ON = not nb and ONB = nb twice inverted, minimum stages (the tap
* driver's output stages, which drive 5u/10u); the shunt stages as the sense driver's.
.subckt ketref_tmux_drvfrc C ON ONB SH SHB VDD VSS
XD C cd VDD VSS ketref_tmux_dly
* NAND(C, cd) -> nb (low = series on)
XNA1 nb C n1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNA2 n1 cd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPA1 nb C VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPA2 nb cd VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* ON = not nb
XNO ON nb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XPO ON nb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* ONB = nb through two inverters
XNI nbi nb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XPI nbi nb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNB ONB nbi VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XPB ONB nbi VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* NOR(C, cd) -> SH (high = shunt on); SHB = not SH. The force shunt's gates are 1u/2u.
XNR1 SH C VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNR2 SH cd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XPR1 SH C p1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XPR2 p1 cd VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNS SHB SH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XPS SHB SH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends ketref_tmux_drvfrc

* Middle-node follower, NMOS input (bufh's 0.8 V, bufm's 0.6 V): two stages, OUT follows IN. It sources
* and sinks the off outer switches' leakage (~1 uA out of a middle node at fast with the pad at VSS, tens
* of nA into it with the pad at VDD) with OUT within ~1 mV of IN; systematic offset < 0.4 mV (typ, fast).
* Gain ~63 dB, unity gain 1.2 to 1.9 MHz, phase margin >= 59 deg on its two shunts and middle nodes at
* typ, slow, fast, fast_low and fast_cold (scratch loop bench, doc/notes/tmux-pad-followers.md). 2.5 uA.
.subckt ketref_tmux_foln IN OUT NB VDD VSS
XMT tl NB VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1      ; tail 0.5 uA (1/10 of the 5u/2u diode): gm1 low
* against XM6's gm, so the Miller zero gm6/Cc sits at ~8 x the unity gain and needs no nulling resistor
* pair wide and long: weak inversion, so its sources sit high enough and its drains keep Vds at 0.8 V
* in (fast_low); 16 um^2 each for matching. OUT on the diode side, IN on the output side: non-inverting
XM1 d1 OUT tl VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
XM2 d2 IN tl VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
XM3 d1 d1 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1        ; mirror, weak inversion: small Vsg for the pair's Vds
XM4 d2 d1 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
* second stage: 8 x the mirror's width at 8 x its current (same Vsg: no systematic offset); sources the
* leakage as far as it needs, sinks up to the 2 uA of XM7 (the pad at VDD needs tens of nA)
XM6 OUT d2 VDD VDD sg13_lv_pmos w=32u l=2u ng=4 m=1
XM7 OUT NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1       ; 2 uA (2/5 of the diode)
* Miller compensation, ~0.6 pF (an rppd nulling resistor in series stopped the dc bench's power-up at
* slow on 'timestep too small'; the low gm1 above makes it unnecessary)
XCC d2 OUT cap_cmim w=20u l=20u m=1
.ends ketref_tmux_foln

* Middle-node follower, PMOS input (bufl's 0.4 V): the NMOS-input follower mirrored. Sinks the leakage
* as far as it needs, sources up to the 2 uA of XM7 (~0.8 uA out of sml at fast with ATEST_S at VSS).
* Phase margin >= 72 deg at the same corners. 3.5 uA with its bias branch.
.subckt ketref_tmux_folp IN OUT NB VDD VSS
XMB pb NB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1        ; 1 uA into the PMOS bias diode
XMBP pb pb VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMT tl pb VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1        ; tail 0.5 uA
* pair in weak inversion: its tail keeps > 0.2 V at 0.4 V in and 1.08 V supply
XM1 d1 OUT tl VDD sg13_lv_pmos w=8u l=2u ng=1 m=1
XM2 d2 IN tl VDD sg13_lv_pmos w=8u l=2u ng=1 m=1
XM3 d1 d1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XM4 d2 d1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
* second stage: 8 x the mirror's width at 8 x its current (same Vgs: no systematic offset)
XM6 OUT d2 VSS VSS sg13_lv_nmos w=8u l=2u ng=4 m=1
XM7 OUT pb VDD VDD sg13_lv_pmos w=8u l=2u ng=2 m=1       ; 2 uA
XCC d2 OUT cap_cmim w=20u l=20u m=1                      ; Miller compensation, ~0.6 pF
.ends ketref_tmux_folp
