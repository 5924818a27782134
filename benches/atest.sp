* ketref atest bench (row 4; DR1, DR8): the whole circuit in test mode, each buffer in turn, with
* TAP_EN and TST_EN driven as the controller drives them (benches/atest_ctrl.inc, generated from a run
* of rtl/ketref_ctrl.sv). The tester forces ATEST_F (ideal) at the selected tap + 20 mV, so a force path
* that does not conduct shows, and reads ATEST_S into 10 MOhm || 100 pF. tools/post.py atest prints
* read_err_mv = |(V(ATEST_S) - V(ATEST_F)) - (V(OUTx) - V(INx))| for each buffer, its worst over the last
* 1 us of the hold window, and fails the run where |V(INx) - V(ATEST_F)| >= 0.05 mV.
.include spice/ketref.spice
.include benches/atest_ctrl.inc
VDD vdd 0 {vdd}
.include benches/inputs.inc
XK vdd 0 vbg ibias vrhigh vrmid vrlow atest_f atest_s tap_en_h tap_en_m tap_en_l tst_en_h tst_en_m
+ tst_en_l ketref
* the tester: force steps to the next buffer's tap + 20 mV while no test path is on: the controller
* drops the old TST_EN 250 ns and raises the new one 50 ns before the hold window starts
.param tf_m={t_m_start-150n} tf_l={t_l_start-150n}
VF atest_f 0 PWL(0 0.82 {tf_m} 0.82 {tf_m+10n} 0.62 {tf_l} 0.62 {tf_l+10n} 0.42)
.csparam tstop={t_none_end}
RS atest_s 0 10meg
CS atest_s 0 100p
.save v(atest_s) v(atest_f) v(vrhigh) v(xk.inh) v(vrmid) v(xk.inm) v(vrlow) v(xk.inl)

.control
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
wrdata atest.wav atest_s atest_f outh inh outm inm outl inl
.endc
.end
