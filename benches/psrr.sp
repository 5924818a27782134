* ketref psrr bench (row 5): VRHIGH - VRLOW against a 1 V ac on VDD, 1 Hz to 100 kHz, normal mode
.include spice/ketref.spice
.include benches/inputs.inc
.include benches/normal_mode.inc
VDD vdd 0 DC {vdd} AC 1

.control
op
.include benches/op_check.inc
ac dec 10 1 100k
let vre = real(v(vrhigh) - v(vrlow))
let vim = imag(v(vrhigh) - v(vrlow))
set wr_singlescale
set wr_vecnames
wrdata psrr.wav vre vim
.endc
.end
