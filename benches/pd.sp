* ketref pd bench (plan "Power-down", DR16): EN low from the start with the supply, VBG and IBIAS up,
* then EN rising (wake 1), falling for 1 us and rising again (wake 2); run twice, O1 started at VSS and
* at VDD. Prints, through tools/post.py pd, the supply current with EN low, the wake time and overshoot.
.include spice/ketref.spice
.include benches/inputs.inc
VDD vdd 0 {vdd}

* timing: EN low until ten, high until toff, low for tlow, high again until the end; each wake gets
* twake, the last few us of which check that the references have settled
.param ten=4u twake=14u tlow=1u tr=10n
.param toff={ten+twake} ton2={toff+tlow} tstop={ton2+twake}
.csparam tstop={tstop}
VEN en 0 PWL(0 0 {ten} 0 {ten+tr} {vdd} {toff} {vdd} {toff+tr} 0 {ton2} 0 {ton2+tr} {vdd})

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

.save v(vrhigh) v(vrmid) v(vrlow) v(xk.vota) v(en) v(xk.xota.o1) v(xk.bst) i(vdd)

.control
set wr_singlescale
set wr_vecnames
* steps of at most 10 ns: at 20 ns the transient stopped now and then where the one-shot's Schmitt
* trigger snaps (doc/notes/pd-one-shot-threshold.md); both decks that had stopped pass at 10 ns
* run 1: O1 started at VSS
tran 10n $&tstop 0 10n
linearize
let vota = v(xk.vota)
let o1 = v(xk.xota.o1)
let bst = v(xk.bst)
let idd = -i(vdd)
wrdata pd_o1_vss.wav vrhigh vrmid vrlow vota en o1 bst idd
destroy all
* run 2: O1 started at VDD, from a fresh start (reset: nothing of the first run carries over)
reset
alter vo1sel dc = 1
tran 10n $&tstop 0 10n
linearize
let vota = v(xk.vota)
let o1 = v(xk.xota.o1)
let bst = v(xk.bst)
let idd = -i(vdd)
wrdata pd_o1_vdd.wav vrhigh vrmid vrlow vota en o1 bst idd
.endc
.end
