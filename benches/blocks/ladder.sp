* ketref_ladder block bench: each unit's resistance, the ratio errors of rows 1 and 2, the noise at MID
VTOP top 0 DC 0.8 AC 0
Xlad top t06 mid t02 bot 0 ketref_ladder
VBOT bot 0 DC 0
XCu1 top t06 cap_cmim w=57.7u l=57.7u m=8
XCu2 t06 mid cap_cmim w=57.7u l=57.7u m=8
XCu3 mid t02 cap_cmim w=57.7u l=57.7u m=8
XCu4 t02 bot cap_cmim w=57.7u l=57.7u m=8

.control
op
let i_lad = i(vbot)
let ra = (v(top) - v(t06)) / i_lad
let rb = (v(t06) - v(mid)) / i_lad
let rc = (v(mid) - v(t02)) / i_lad
let rd = (v(t02) - v(bot)) / i_lad
echo "ra_ohm $&ra" > block.txt
echo "rb_ohm $&rb" >> block.txt
echo "rc_ohm $&rc" >> block.txt
echo "rd_ohm $&rd" >> block.txt
noise v(mid) vtop dec 20 10 1meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.wav onoise_spectrum
setplot noise2
let tot = onoise_total
echo "mid_noise_total $&tot" >> block.txt
.endc
.end
