* ketref atest bench (row 4; DR1, DR8; plan "Reference read"): the whole circuit in test mode under the
* controller itself, each buffer in the offset test and in the reference read, then none
.include spice/ketref.spice
VDD vdd 0 {vdd}
.include benches/inputs.inc
XK vdd 0 vbg ibias vrhigh vrmid vrlow atest_f atest_s vdd tap_en_h tap_en_m tap_en_l frc_en_h frc_en_m frc_en_l
+ sns_en_h sns_en_m sns_en_l ketref

* The tester's sequence: TCK 100 ns, TEN and TDI moved while TCK is low. Seven selections, one every
* tsel: the words {R H M L} 0100, 1100 (H: offset test, reference read), 0010, 1010 (M), 0001, 1001 (L)
* and 0000 (none); each 4 shift cycles (MSB first), 4 cycles with TEN low (the apply edge and the three
* break-before-make steps), then TCK held low for thold, the hold window that tools/post.py finds. The
* figures come from its last 1 us: with thold = 8 us every reference, input and ATEST_S was within 1 uV of
* its final value 3.3 us into the window at typ, slow and fast, and within 0.3 uV from 4 to 5 us.
.param tck=100n thold=5u t0=100n tsel={8*tck+thold}
.csparam tstop={t0+7*tsel}
* Icarus sees an asynchronous reset only on a falling edge: RST_N starts high for 1 ns
VRST rst_n 0 PWL(0 {vdd} 1n {vdd} 2n 0 {t0-2n} 0 {t0-1n} {vdd})
VTEN ten 0 PULSE(0 {vdd} {t0} 1n 1n {4*tck-1n} {tsel} 7)
* TCK: cycle c of every selection, its rising edge tck/2 into the cycle (eight sources in series)
VTCK0 tck tck1 PULSE(0 {vdd} {t0+0.5*tck} 1n 1n {tck/2-1n} {tsel} 7)
VTCK1 tck1 tck2 PULSE(0 {vdd} {t0+1.5*tck} 1n 1n {tck/2-1n} {tsel} 7)
VTCK2 tck2 tck3 PULSE(0 {vdd} {t0+2.5*tck} 1n 1n {tck/2-1n} {tsel} 7)
VTCK3 tck3 tck4 PULSE(0 {vdd} {t0+3.5*tck} 1n 1n {tck/2-1n} {tsel} 7)
VTCK4 tck4 tck5 PULSE(0 {vdd} {t0+4.5*tck} 1n 1n {tck/2-1n} {tsel} 7)
VTCK5 tck5 tck6 PULSE(0 {vdd} {t0+5.5*tck} 1n 1n {tck/2-1n} {tsel} 7)
VTCK6 tck6 tck7 PULSE(0 {vdd} {t0+6.5*tck} 1n 1n {tck/2-1n} {tsel} 7)
VTCK7 tck7 0 PULSE(0 {vdd} {t0+7.5*tck} 1n 1n {tck/2-1n} {tsel} 7)
* TDI, four sources in series: R (shift cycle 0) in selections 1, 3, 5; H (cycle 1) in 0, 1; M (cycle 2)
* in 2, 3; L (cycle 3) in 4, 5
VTDIR tdi tdi1 PULSE(0 {vdd} {t0+tsel} 1n 1n {tck-1n} {2*tsel} 3)
VTDIH tdi1 tdi2 PULSE(0 {vdd} {t0+tck} 1n 1n {tck-1n} {tsel} 2)
VTDIM tdi2 tdi3 PULSE(0 {vdd} {t0+2*tsel+2*tck} 1n 1n {tck-1n} {tsel} 2)
VTDIL tdi3 0 PULSE(0 {vdd} {t0+4*tsel+3*tck} 1n 1n {tck-1n} {tsel} 2)

* the controller (rtl/ketref_ctrl.sv, compiled by .control below) through d_cosim: one input vector
* {RST_N TEN TCK TDI}, one output vector {TAP_EN[2:0] FRC_EN[2:0] SNS_EN[2:0]}, MSB first; bridges at
* half VDD
ATIN [rst_n ten tck tdi] [d_rst_n d_ten d_tck d_tdi] tester_in
.model tester_in adc_bridge in_low={vdd/2} in_high={vdd/2}
ACTRL [d_rst_n d_ten d_tck d_tdi] [d_tap_h d_tap_m d_tap_l d_frc_h d_frc_m d_frc_l d_sns_h d_sns_m d_sns_l]
+ ketref_ctrl
.model ketref_ctrl d_cosim simulation="ivlng" sim_args=["ketref_ctrl.vvp"]
ATOUT [d_tap_h d_tap_m d_tap_l d_frc_h d_frc_m d_frc_l d_sns_h d_sns_m d_sns_l]
+ [tap_en_h tap_en_m tap_en_l frc_en_h frc_en_m frc_en_l sns_en_h sns_en_m sns_en_l] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* the tester: forces ATEST_F (ideal) at the selected tap + 20 mV in both uses, so a force path that
* does not conduct shows in the offset test, and one that wrongly conducts in the read (it would pull
* the tap's buffer input by millivolts); steps to the next tap while no path is on (at the step-2 edge
* of the M and L offset tests, between their step 1 and step 3)
.param tf_m={t0+2*tsel+6.5*tck} tf_l={t0+4*tsel+6.5*tck}
VF atest_f 0 PWL(0 0.82 {tf_m} 0.82 {tf_m+10n} 0.62 {tf_l} 0.62 {tf_l+10n} 0.42)
* and reads ATEST_S into 10 MOhm || 100 pF
RS atest_s 0 10meg
CS atest_s 0 100p
.save v(atest_s) v(atest_f) v(vrhigh) v(xk.inh) v(vrmid) v(xk.inm) v(vrlow) v(xk.inl) v(tck) v(tap_en_h)
+ v(tap_en_m) v(tap_en_l) v(frc_en_h) v(frc_en_m) v(frc_en_l) v(sns_en_h) v(sns_en_m) v(sns_en_l)

.control
* the controller is compiled from the committed RTL into this run's folder, never kept
shell iverilog -g2012 -o ketref_ctrl.vvp $ROOT/rtl/ketref_ctrl.sv
tran 5n $&tstop 0 20n
linearize
let outh = v(vrhigh)
let inh = v(xk.inh)
let outm = v(vrmid)
let inm = v(xk.inm)
let outl = v(vrlow)
let inl = v(xk.inl)
set wr_singlescale
set wr_vecnames
wrdata atest.wav atest_s atest_f outh inh outm inm outl inl tck tap_en_h tap_en_m tap_en_l frc_en_h frc_en_m frc_en_l sns_en_h sns_en_m sns_en_l
.endc
.end
