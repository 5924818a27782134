* ketref atest bench (row 4; DR1, DR8): the whole circuit in test mode, each buffer in turn, under the controller itself
.include spice/ketref.spice
VDD vdd 0 {vdd}
.include benches/inputs.inc
XK vdd 0 vbg ibias vrhigh vrmid vrlow atest_f atest_s vdd tap_en_h tap_en_m tap_en_l tst_en_h tst_en_m tst_en_l
+ tst_en_h tst_en_m tst_en_l
+ ketref

* The tester's sequence: TCK 100 ns, TEN and TDI moved while TCK is low. For each selection H, M, L and
* none (one every tsel): 3 shift cycles (word MSB first), 4 cycles with TEN low (the apply edge and the
* three break-before-make steps), then TCK held low for thold, the hold window that tools/post.py finds.
.param tck=100n thold=8u t0=100n tsel={7*tck+thold}
.csparam tstop={t0+4*tsel}
* Icarus sees an asynchronous reset only on a falling edge: RST_N starts high for 1 ns
VRST rst_n 0 PWL(0 {vdd} 1n {vdd} 2n 0 {t0-2n} 0 {t0-1n} {vdd})
VTEN ten 0 PULSE(0 {vdd} {t0} 1n 1n {3*tck-1n} {tsel} 4)
* TCK: cycle c of every selection, its rising edge tck/2 into the cycle (seven sources in series)
VTCK0 tck tck1 PULSE(0 {vdd} {t0+0.5*tck} 1n 1n {tck/2-1n} {tsel} 4)
VTCK1 tck1 tck2 PULSE(0 {vdd} {t0+1.5*tck} 1n 1n {tck/2-1n} {tsel} 4)
VTCK2 tck2 tck3 PULSE(0 {vdd} {t0+2.5*tck} 1n 1n {tck/2-1n} {tsel} 4)
VTCK3 tck3 tck4 PULSE(0 {vdd} {t0+3.5*tck} 1n 1n {tck/2-1n} {tsel} 4)
VTCK4 tck4 tck5 PULSE(0 {vdd} {t0+4.5*tck} 1n 1n {tck/2-1n} {tsel} 4)
VTCK5 tck5 tck6 PULSE(0 {vdd} {t0+5.5*tck} 1n 1n {tck/2-1n} {tsel} 4)
VTCK6 tck6 0 PULSE(0 {vdd} {t0+6.5*tck} 1n 1n {tck/2-1n} {tsel} 4)
* TDI: words 100 (H), 010 (M), 001 (L), 000 (none): selection k's one bit in its shift cycle k
VTDI tdi 0 PWL(0 0 {t0} 0 {t0+1n} {vdd} {t0+tck} {vdd} {t0+tck+1n} 0
+ {t0+tsel+tck} 0 {t0+tsel+tck+1n} {vdd} {t0+tsel+2*tck} {vdd} {t0+tsel+2*tck+1n} 0
+ {t0+2*tsel+2*tck} 0 {t0+2*tsel+2*tck+1n} {vdd} {t0+2*tsel+3*tck} {vdd} {t0+2*tsel+3*tck+1n} 0)

* the controller (rtl/ketref_ctrl.sv, compiled by .control below) through d_cosim: one input vector
* {RST_N TEN TCK TDI}, one output vector {TAP_EN[2:0] TST_EN[2:0]}, MSB first; bridges at half VDD
ATIN [rst_n ten tck tdi] [d_rst_n d_ten d_tck d_tdi] tester_in
.model tester_in adc_bridge in_low={vdd/2} in_high={vdd/2}
ACTRL [d_rst_n d_ten d_tck d_tdi] [d_tap_h d_tap_m d_tap_l d_tst_h d_tst_m d_tst_l] ketref_ctrl
.model ketref_ctrl d_cosim simulation="ivlng" sim_args=["ketref_ctrl.vvp"]
ATOUT [d_tap_h d_tap_m d_tap_l d_tst_h d_tst_m d_tst_l] [tap_en_h tap_en_m tap_en_l tst_en_h tst_en_m
+ tst_en_l] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* the tester: forces ATEST_F (ideal) at the selected tap + 20 mV, so a force path that does not conduct
* shows; steps to the next tap while no test path is on (between a selection's step 1 and step 3)
.param tf_m={t0+tsel+5.5*tck} tf_l={t0+2*tsel+5.5*tck}
VF atest_f 0 PWL(0 0.82 {tf_m} 0.82 {tf_m+10n} 0.62 {tf_l} 0.62 {tf_l+10n} 0.42)
* and reads ATEST_S into 10 MOhm || 100 pF
RS atest_s 0 10meg
CS atest_s 0 100p
.save v(atest_s) v(atest_f) v(vrhigh) v(xk.inh) v(vrmid) v(xk.inm) v(vrlow) v(xk.inl) v(tck) v(tap_en_h)
+ v(tap_en_m) v(tap_en_l) v(tst_en_h) v(tst_en_m) v(tst_en_l)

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
wrdata atest.wav atest_s atest_f outh inh outm inm outl inl tck tap_en_h tap_en_m tap_en_l tst_en_h tst_en_m tst_en_l
.endc
.end
