* ketref pd bench (plan "Power-down", DR16, DR21): EN low from the start with the supply, VBG and IBIAS
* up (the operating point with EN low: a long power-down), then EN rising (wake 1), falling for 1 us and
* rising again (wake 2), falling for a pulse of 0.2 us and rising again (wake 3); run twice, O1 started at
* VSS and at VDD. Prints, through tools/post.py pd, the supply current with EN low (the total and each
* block's, through the 0 V sources on the blocks' supplies in spice/ketref.spice), the wake time and
* overshoot of the long power-downs and of the pulse.
.include spice/ketref.spice
.include benches/inputs.inc
VDD vdd 0 {vdd}

* timing: EN low until ten, high until toff, low for tlow, high until toff3, low for tpulse, high again
* until the end; each wake gets twake, the last few us of which check that the references have settled
.param ten=4u twake=14u tlow=1u tpulse=0.2u tr=10n
.param toff={ten+twake} ton2={toff+tlow} toff3={ton2+twake} ton3={toff3+tpulse} tstop={ton3+twake}
.csparam tstop={tstop}
VEN en 0 PWL(0 0 {ten} 0 {ten+tr} {vdd} {toff} {vdd} {toff+tr} 0 {ton2} 0 {ton2+tr} {vdd}
+ {toff3} {vdd} {toff3+tr} 0 {ton3} 0 {ton3+tr} {vdd})

* normal mode of the test mux (the controller's reset levels): taps closed, test paths open
VTAPH tap_en_h vdd 0
VTAPM tap_en_m vdd 0
VTAPL tap_en_l vdd 0
VFRCH frc_en_h 0 0
VFRCM frc_en_m 0 0
VFRCL frc_en_l 0 0
VSNSH sns_en_h 0 0
VSNSM sns_en_m 0 0
VSNSL sns_en_l 0 0
* unbonded pads, as in benches/normal_mode.inc
RPF atest_f 0 1G
RPS atest_s 0 1G
CPF atest_f 0 0.2p
CPS atest_s 0 0.2p
XK vdd 0 vbg ibias vrhigh vrmid vrlow atest_f atest_s en tap_en_h tap_en_m tap_en_l frc_en_h frc_en_m frc_en_l
+ sns_en_h sns_en_m sns_en_l ketref

* O1's start: a switch holds the OTA's second-stage gate at o1f (VSS in the first run, VDD in the
* second: alter VO1SEL) through the operating point and the first 0.5 us, then opens (1e15 Ohm)
.model swo1 sw vt=0.5 vh=0.1 ron=10 roff=1e15
SO1 xk.xota.o1 o1f o1ctl 0 swo1
VO1C o1ctl 0 PWL(0 1 0.5u 1 0.51u 0)
VO1SEL o1sel 0 DC 0
BO1F o1f 0 V = v(o1sel) * v(vdd)

.save v(vrhigh) v(vrmid) v(vrlow) v(xk.vota) v(en) v(xk.xota.o1) v(xk.xota.vbn) v(xk.xota.vbc) i(vdd)
.save i(v.xk.vs_pd) i(v.xk.vs_bias) i(v.xk.vs_ota) i(v.xk.vs_core) i(v.xk.vs_tmux)

.control
set wr_singlescale
set wr_vecnames
* ngspice's own steps: the 10 ns limit that the one-shot's Schmitt trigger needed went with it (design
* note "Power-down: a wake-up ended by the state it waits for"); the circuit has no threshold left to snap
* run 1: O1 started at VSS
tran 10n $&tstop
linearize
let vota = v(xk.vota)
let o1 = v(xk.xota.o1)
let vbn = v(xk.xota.vbn)
let vbc = v(xk.xota.vbc)
let idd = -i(vdd)
let idd_pd = i(v.xk.vs_pd)
let idd_bias = i(v.xk.vs_bias)
let idd_ota = i(v.xk.vs_ota)
let idd_core = i(v.xk.vs_core)
let idd_tmux = i(v.xk.vs_tmux)
wrdata pd_o1_vss.wav vrhigh vrmid vrlow vota en o1 vbn vbc idd idd_pd idd_bias idd_ota idd_core idd_tmux
destroy all
* run 2: O1 started at VDD, from a fresh start (reset: nothing of the first run carries over)
reset
alter vo1sel dc = 1
tran 10n $&tstop
linearize
let vota = v(xk.vota)
let o1 = v(xk.xota.o1)
let vbn = v(xk.xota.vbn)
let vbc = v(xk.xota.vbc)
let idd = -i(vdd)
let idd_pd = i(v.xk.vs_pd)
let idd_bias = i(v.xk.vs_bias)
let idd_ota = i(v.xk.vs_ota)
let idd_core = i(v.xk.vs_core)
let idd_tmux = i(v.xk.vs_tmux)
wrdata pd_o1_vdd.wav vrhigh vrmid vrlow vota en o1 vbn vbc idd idd_pd idd_bias idd_ota idd_core idd_tmux
.endc
.end
