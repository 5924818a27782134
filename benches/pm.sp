* ketref pm bench (row 6; DR3, DR7, DR9): loop gain of each follower with Cdec alone and of the OTA, broken at INN
.include spice/ketref.spice
.include benches/inputs.inc
.include benches/normal_mode.inc
VDD vdd 0 DC {vdd}

.control
op
.include benches/op_check.inc
set wr_singlescale
set wr_vecnames
alter @v.xk.vloop_h[acmag] = 1
ac dec 20 1 1g
let tre = real(-v(vrhigh) / v(xk.innh))
let tim = imag(-v(vrhigh) / v(xk.innh))
wrdata pm_bufh.wav tre tim
alter @v.xk.vloop_h[acmag] = 0
alter @v.xk.vloop_m[acmag] = 1
ac dec 20 1 1g
let tre = real(-v(vrmid) / v(xk.innm))
let tim = imag(-v(vrmid) / v(xk.innm))
wrdata pm_bufm.wav tre tim
alter @v.xk.vloop_m[acmag] = 0
alter @v.xk.vloop_l[acmag] = 1
ac dec 20 1 1g
let tre = real(-v(vrlow) / v(xk.innl))
let tim = imag(-v(vrlow) / v(xk.innl))
wrdata pm_bufl.wav tre tim
alter @v.xk.vloop_l[acmag] = 0
alter @v.xk.vloop_o[acmag] = 1
ac dec 20 1 1g
let tre = real(-v(xk.mid) / v(xk.ota_inn))
let tim = imag(-v(xk.mid) / v(xk.ota_inn))
wrdata pm_ota.wav tre tim
.endc
.end
