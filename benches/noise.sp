* ketref noise bench (stretch row): .noise of v(VRHIGH, VRLOW), 10 Hz to 1 MHz, and the ladder's thermal noise check
.include spice/ketref.spice
.include benches/inputs.inc
.include benches/normal_mode.inc
VDD vdd 0 DC {vdd}
VLT lt 0 DC 0.8 AC 1
XLT lt lt06 lmid lt02 0 0 ketref_ladder
CLT lmid 0 1p

.control
op
.include benches/op_check.inc
let r_mid = 0.8 / abs(i(vlt)) / 4
echo "r_mid_ohm $&r_mid" > noise.txt
alter @vbgs[acmag] = 1
noise v(vrhigh, vrlow) vbgs dec 20 10 1meg
let total = onoise_total
echo "onoise_total $&total" >> noise.txt
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.wav onoise_spectrum
noise v(lmid) vlt lin 1 1meg 1meg
setplot noise3
let lad = onoise_spectrum
echo "ladder_density $&lad" >> noise.txt
.endc
.end
