* ketref_ota block bench in its ladder loop: offset, A0, loop unity gain and PM, own current, supply rejection
VDD vdd 0 DC {vdd} AC 0
VBGS vbgs 0 DC 0.4
RBG vbgs vbg 10k
XCf vbg 0 cap_cmim w=57.7u l=57.7u m=2
VEN en 0 DC {vdd}
VENB enb 0 DC 0
XDUT vdd 0 vbg inn vota ib en enb ketref_ota
IIB ib 0 DC 5u
VLOOP mid inn DC 0 AC 0
Xlad vota t06 mid t02 bot 0 ketref_ladder
VBOT bot 0 DC 0
XCu1 vota t06 cap_cmim w=57.7u l=57.7u m=8
XCu2 t06 mid cap_cmim w=57.7u l=57.7u m=8
XCu3 mid t02 cap_cmim w=57.7u l=57.7u m=8
XCu4 t02 0 cap_cmim w=57.7u l=57.7u m=8
.save v(vbg) v(mid) v(inn) v(vota) i(vdd) i(vbot)

.control
set wr_singlescale
set wr_vecnames
op
let offset_mv = (v(mid) - v(vbg)) * 1e3
let beta = v(mid) / v(vota)
let iq_ua = (-i(vdd) - i(vbot)) * 1e6
let vota_v = v(vota)
echo "offset_mv $&offset_mv" > block.txt
echo "beta $&beta" >> block.txt
echo "iq_ua $&iq_ua" >> block.txt
echo "vota_v $&vota_v" >> block.txt
alter @vloop[acmag] = 1
ac dec 20 1 1g
let tre = real(-v(mid) / v(inn))
let tim = imag(-v(mid) / v(inn))
wrdata loop.wav tre tim
alter @vloop[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 1 100k
let vre = real(v(mid))
let vim = imag(v(mid))
wrdata psrr.wav vre vim
.endc
.end
