* ketref model bench: VOTA's impedance to a current from VRHIGH's buffer input, the OTA in its ladder loop.
VDD vdd 0 DC {vdd}
VBGS vbgs 0 DC 0.4
RBG vbgs vbg 10k
XCf vbg 0 cap_cmim w=57.7u l=57.7u m=2
VEN en 0 DC {vdd}
VENB enb 0 DC 0
XDUT vdd 0 vbg inn vota ib en enb ketref_ota
IIB ib 0 DC 5u
VLOOP mid inn DC 0
Xlad vota t06 mid t02 bot 0 ketref_ladder
VBOT bot 0 DC 0
XCu1 vota t06 cap_cmim w=57.7u l=57.7u m=8
XCu2 t06 mid cap_cmim w=57.7u l=57.7u m=8
XCu3 mid t02 cap_cmim w=57.7u l=57.7u m=8
XCu4 t02 bot cap_cmim w=57.7u l=57.7u m=8
IVOTA 0 vota DC 0 AC 1
.save v(vota)

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100k 1g
let zre = real(v(vota))
let zim = imag(v(vota))
wrdata zota.wav zre zim
.endc
.end
