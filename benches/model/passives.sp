* ketref model bench: the corner's capacitances and the resistances of Cdec's rppd, the DAC switch and the force paths.
.include passives.inc
VDACN dacn 0 DC 0.6 AC 1
VRH rh 0 DC 0.8
VRM rm 0 DC 0.6
VRL rl 0 DC 0.4
VOFF off 0 DC 0
VRDEC r_dec 0 DC 1m
VC_CDEC_H c_cdec_h 0 DC 0 AC 1
VC_CDEC_M c_cdec_m 0 DC 0 AC 1
VC_CDEC_L c_cdec_l 0 DC 0 AC 1
VC_CU c_cu 0 DC 0 AC 1
VC_CF c_cf 0 DC 0 AC 1
VC_CDAC c_cdac 0 DC 0 AC 1
* the DAC switch closed, as the kick bench drives it, 1 mV across it at the reference's level
VPH ph 0 DC {vdd}
VPHB phb 0 DC 0
VSWB swb 0 DC 0.8
VSW sw swb DC 1m
* the test mux: in normal mode, 1 A ac out of each buffer's input gives the mux's capacitance there;
* in test mode, each buffer in turn: its tap opened, ATEST_F forced at the tap + 20 mV, 1 uA drawn out
* of the buffer's input against none: the force path's resistance is the drop's change / 1 uA
VDD vdd 0 DC {vdd}
VTAPH taph 0 DC 0.8
VTAPM tapm 0 DC 0.6
VTAPL tapl 0 DC 0.4
VOUTH outh 0 DC 0.8
VOUTM outm 0 DC 0.6
VOUTL outl 0 DC 0.4
ITH inh 0 DC 0 AC 1
ITM inm 0 DC 0 AC 1
ITL inl 0 DC 0 AC 1
VEH en_h 0 DC {vdd}
VEM en_m 0 DC {vdd}
VEL en_l 0 DC {vdd}
VSH st_h 0 DC 0
VSM st_m 0 DC 0
VSL st_l 0 DC 0
* the followers' bias, as ketref_bias gives it
IBT vdd ibt DC 5u
VATF atest_f 0 DC 0.82
RATS atest_s 0 1e7
XMUX vdd 0 taph tapm tapl inh inm inl outh outm outl atest_f atest_s en_h en_m en_l st_h st_m st_l st_h st_m st_l ibt ketref_tmux

.control
* capacitances at 1 MHz: C = Im(I) / (2 pi f), 1 V ac
ac lin 1 1meg 1meg
let c_cdec_h = imag(-i(vc_cdec_h)) / (2 * pi * 1e6)
let c_cdec_m = imag(-i(vc_cdec_m)) / (2 * pi * 1e6)
let c_cdec_l = imag(-i(vc_cdec_l)) / (2 * pi * 1e6)
let c_cu = imag(-i(vc_cu)) / (2 * pi * 1e6)
let c_cf = imag(-i(vc_cf)) / (2 * pi * 1e6)
let c_cdac = imag(-i(vc_cdac)) / (2 * pi * 1e6)
let c_dacnode = imag(-i(vdacn)) / (2 * pi * 1e6)
echo "c_cdec_h $&c_cdec_h" > passives.txt
echo "c_cdec_m $&c_cdec_m" >> passives.txt
echo "c_cdec_l $&c_cdec_l" >> passives.txt
echo "c_cu $&c_cu" >> passives.txt
echo "c_cf $&c_cf" >> passives.txt
echo "c_cdac $&c_cdac" >> passives.txt
echo "c_dacnode $&c_dacnode" >> passives.txt
let c_mux_h = imag(-1 / v(inh)) / (2 * pi * 1e6)
let c_mux_m = imag(-1 / v(inm)) / (2 * pi * 1e6)
let c_mux_l = imag(-1 / v(inl)) / (2 * pi * 1e6)
echo "c_mux_h $&c_mux_h" >> passives.txt
echo "c_mux_m $&c_mux_m" >> passives.txt
echo "c_mux_l $&c_mux_l" >> passives.txt
* the DAC switch at VRHIGH's, VRMID's and VRLOW's level; VRHIGH's series rppd, 1 mV across it
op
let r = 1e-3 / abs(i(vrdec))
echo "r_dec_h $&r" >> passives.txt
let r = 1e-3 / abs(i(vsw))
echo "r_sw_h $&r" >> passives.txt
alter vswb dc = 0.6
op
let r = 1e-3 / abs(i(vsw))
echo "r_sw_m $&r" >> passives.txt
alter vswb dc = 0.4
op
let r = 1e-3 / abs(i(vsw))
echo "r_sw_l $&r" >> passives.txt
* force path of buffer H, then M, then L
alter veh dc = 0
alter vsh dc = $&vdd
op
let d = v(atest_f) - v(inh)
echo "dforce0_h $&d" >> passives.txt
alter ith dc = 1u
op
let d = v(atest_f) - v(inh)
echo "dforce1_h $&d" >> passives.txt
alter ith dc = 0
alter veh dc = $&vdd
alter vsh dc = 0
alter vem dc = 0
alter vsm dc = $&vdd
alter vatf dc = 0.62
op
let d = v(atest_f) - v(inm)
echo "dforce0_m $&d" >> passives.txt
alter itm dc = 1u
op
let d = v(atest_f) - v(inm)
echo "dforce1_m $&d" >> passives.txt
alter itm dc = 0
alter vem dc = $&vdd
alter vsm dc = 0
alter vel dc = 0
alter vsl dc = $&vdd
alter vatf dc = 0.42
op
let d = v(atest_f) - v(inl)
echo "dforce0_l $&d" >> passives.txt
alter itl dc = 1u
op
let d = v(atest_f) - v(inl)
echo "dforce1_l $&d" >> passives.txt
.endc
.end
