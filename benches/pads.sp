* ketref pads bench (plan "Test pads parked at a rail", DR18): the whole circuit in normal mode, each test
* pad held at VSS and at VDD in turn through 100 Ohm, the other unbonded, against both pads unbonded.
* A transient: the whole circuit's operating point falls back to ngspice's transient op at slow (with the
* previous mux as well), so it powers up as the dc bench does, then steps through windows of tw:
* base, F at VSS, base, F at VDD, base, S at VSS, base, S at VDD, base. post_pads compares each case's
* last 1 us with the mean of the base windows on either side of it (a slow drift cancels).
.include spice/ketref.spice
.param t0=16u tw=2u
* the supply, the bandgap voltage (through its 10 kOhm) and the bias current ramp up together in 1 us
VDD vdd 0 PWL(0 0 1u {vdd})
VBGS vbgs 0 PWL(0 0 1u 0.4)
RBG vbgs vbg 10k
IIB 0 ibias PWL(0 0 1u 5u)
* normal mode: the controller's reset levels on the switch controls (as benches/normal_mode.inc), logic
* high following the supply, EN high
VTAPH tap_en_h vdd 0
VTAPM tap_en_m vdd 0
VTAPL tap_en_l vdd 0
VFRCH frc_en_h 0 0
VFRCM frc_en_m 0 0
VFRCL frc_en_l 0 0
VSNSH sns_en_h 0 0
VSNSM sns_en_m 0 0
VSNSL sns_en_l 0 0
VEN en vdd 0
* the pads: unbonded is 1 GOhm and 0.2 pF to VSS (as benches/normal_mode.inc); a tester channel parked
* at a rail is its source through 100 Ohm, connected by an ideal switch during its windows. Each source
* changes level only while its switch is open.
.model padsw sw vt=0.5 vh=0.1 ron=100 roff=1e12
RPF atest_f 0 1G
CPF atest_f 0 0.2p
RPS atest_s 0 1G
CPS atest_s 0 0.2p
VPF pf 0 PWL(0 0 {t0+2*tw} 0 {t0+2*tw+1n} {vdd})
VPS ps 0 PWL(0 0 {t0+6*tw} 0 {t0+6*tw+1n} {vdd})
VCF cf 0 PWL(0 0 {t0+tw} 0 {t0+tw+1n} 1 {t0+2*tw} 1 {t0+2*tw+1n} 0 {t0+3*tw} 0 {t0+3*tw+1n} 1 {t0+4*tw} 1 {t0+4*tw+1n} 0)
VCS cs 0 PWL(0 0 {t0+5*tw} 0 {t0+5*tw+1n} 1 {t0+6*tw} 1 {t0+6*tw+1n} 0 {t0+7*tw} 0 {t0+7*tw+1n} 1 {t0+8*tw} 1 {t0+8*tw+1n} 0)
SPF pf atest_f cf 0 padsw
SPS ps atest_s cs 0 padsw
XK vdd 0 vbg ibias vrhigh vrmid vrlow atest_f atest_s en tap_en_h tap_en_m tap_en_l frc_en_h frc_en_m frc_en_l
+ sns_en_h sns_en_m sns_en_l ketref
.save v(vrhigh) v(vrmid) v(vrlow) i(vpf) i(vps) i(vdd)

.control
* steps of at most 20 ns: with ngspice's own (up to 680 ns) and with 100 ns the power-up stopped at slow on
* 'timestep too small' near 2.7 us (node vbg), a step-size accident as in doc/notes/dc-pad-node-stall.md
tran 20n 34u 0 20n
linearize
let vrhigh = v(vrhigh)
let vrmid = v(vrmid)
let vrlow = v(vrlow)
* the current out of each pad into its tester channel
let ipf = i(vpf)
let ips = i(vps)
let i_vdd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata pads.wav vrhigh vrmid vrlow ipf ips i_vdd
.endc
.end
