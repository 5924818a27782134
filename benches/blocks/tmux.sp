* ketref_tmux block bench: leakage into the taps and the on sense path, on-resistance of the tap and sense
* paths, in the offset test (TAP off, FRC on, SNS on) and in the reference read (TAP on, FRC off, SNS on)
VDD vdd 0 DC {vdd}
VTAPH taph 0 DC 0.8
VTAPM tapm 0 DC 0.6
VTAPL tapl 0 DC 0.4
VOUTH outh 0 DC 0.8
VOUTM outm 0 DC 0.6
VOUTL outl 0 DC 0.4
ITH inh 0 DC 0
ITM inm 0 DC 0
ITL inl 0 DC 0
VEH en_h 0 DC {vdd}
VEM en_m 0 DC {vdd}
VEL en_l 0 DC {vdd}
VFH fr_h 0 DC 0
VFM fr_m 0 DC 0
VFL fr_l 0 DC 0
VSH sn_h 0 DC 0
VSM sn_m 0 DC 0
VSL sn_l 0 DC 0
* the followers' bias, as ketref_bias gives it
IBT vdd ibt DC 5u
* the pads: unbonded (1 GOhm) in normal mode, on the tester's ideal sources in test mode
VATF atfs 0 DC 0
RATF atfs atest_f 1e9
VATS atss 0 DC 0
RATS atss atest_s 1e9
XDUT vdd 0 taph tapm tapl inh inm inl outh outm outl atest_f atest_s en_h en_m en_l fr_h fr_m fr_l sn_h sn_m sn_l ibt ketref_tmux

.control
op
let leak_vota = -i(vtaph) * 1e9
let leak_t06 = -i(vtapm) * 1e9
let leak_mid = -i(vtapl) * 1e9
let d0h = v(taph) - v(inh)
let d0m = v(tapm) - v(inm)
let d0l = v(tapl) - v(inl)
echo "leak_vota_na $&leak_vota" > block.txt
echo "leak_t06_na $&leak_t06" >> block.txt
echo "leak_mid_na $&leak_mid" >> block.txt
echo "dtap0_h $&d0h" >> block.txt
echo "dtap0_m $&d0m" >> block.txt
echo "dtap0_l $&d0l" >> block.txt
* the off middle nodes' holds (DR18): each middle node against its own OUTx, and the followers' current
let hfh = v(xdut.fmh) - v(outh)
let hsh = v(xdut.smh) - v(outh)
let hfm = v(xdut.fmm) - v(outm)
let hsm = v(xdut.smm) - v(outm)
let hfl = v(xdut.fml) - v(outl)
let hsl = v(xdut.sml) - v(outl)
let idd0 = -i(vdd)
* what the mux draws from the references in normal mode (the load swap's sinks), which their followers source
let iref0 = -i(vouth) - i(voutm) - i(voutl)
echo "hold_f_h $&hfh" >> block.txt
echo "hold_s_h $&hsh" >> block.txt
echo "hold_f_m $&hfm" >> block.txt
echo "hold_s_m $&hsm" >> block.txt
echo "hold_f_l $&hfl" >> block.txt
echo "hold_s_l $&hsl" >> block.txt
echo "idd_normal $&idd0" >> block.txt
echo "iref_normal $&iref0" >> block.txt
alter ith dc = 1u
alter itm dc = 1u
alter itl dc = 1u
op
let d1h = v(taph) - v(inh)
let d1m = v(tapm) - v(inm)
let d1l = v(tapl) - v(inl)
echo "dtap1_h $&d1h" >> block.txt
echo "dtap1_m $&d1m" >> block.txt
echo "dtap1_l $&d1l" >> block.txt
alter ith dc = 0
alter itm dc = 0
alter itl dc = 0
alter ratf = 1e-3
alter rats = 1e-3
* buffer H in test mode
alter veh dc = 0
alter vfh dc = $&vdd
alter vsh dc = $&vdd
alter vatf dc = 0.82
alter vats dc = 0.8
op
let i0 = i(vats)
echo "isense0_h $&i0" >> block.txt
alter vats dc = 0.79
op
let i1 = i(vats)
echo "isense1_h $&i1" >> block.txt
alter veh dc = $&vdd
alter vfh dc = 0
alter vsh dc = 0
* buffer M
alter vem dc = 0
alter vfm dc = $&vdd
alter vsm dc = $&vdd
alter vatf dc = 0.62
alter vats dc = 0.6
op
let i0 = i(vats)
echo "isense0_m $&i0" >> block.txt
alter vats dc = 0.59
op
let i1 = i(vats)
echo "isense1_m $&i1" >> block.txt
alter vem dc = $&vdd
alter vfm dc = 0
alter vsm dc = 0
* buffer L
alter vel dc = 0
alter vfl dc = $&vdd
alter vsl dc = $&vdd
alter vatf dc = 0.42
alter vats dc = 0.4
op
let i0 = i(vats)
echo "isense0_l $&i0" >> block.txt
alter vats dc = 0.39
op
let i1 = i(vats)
echo "isense1_l $&i1" >> block.txt
* reference read, each buffer in turn: TAP on, FRC off, SNS on, ATEST_F unbonded; ATEST_S on the tester's
* ideal source at OUTx and 10 mV below it
alter vel dc = $&vdd
alter vfl dc = 0
alter vsl dc = 0
alter ratf = 1e9
alter vsh dc = $&vdd
alter vats dc = 0.8
op
let i0 = i(vats)
echo "iread0_h $&i0" >> block.txt
alter vats dc = 0.79
op
let i1 = i(vats)
echo "iread1_h $&i1" >> block.txt
alter vsh dc = 0
alter vsm dc = $&vdd
alter vats dc = 0.6
op
let i0 = i(vats)
echo "iread0_m $&i0" >> block.txt
alter vats dc = 0.59
op
let i1 = i(vats)
echo "iread1_m $&i1" >> block.txt
alter vsm dc = 0
alter vsl dc = $&vdd
alter vats dc = 0.4
op
let i0 = i(vats)
echo "iread0_l $&i0" >> block.txt
alter vats dc = 0.39
op
let i1 = i(vats)
echo "iread1_l $&i1" >> block.txt
alter vsl dc = 0
.endc
.end
