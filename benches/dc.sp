* ketref dc bench (rows 1, 2, 7): the whole circuit in normal mode, DAC idle, powered up by a transient
.include spice/ketref.spice
.include benches/normal_mode.inc
* the supply, the bandgap voltage (through its 10 kOhm) and the bias current ramp up together in 1 us
VDD vdd 0 PWL(0 0 1u {vdd})
VBGS vbgs 0 PWL(0 0 1u 0.4)
RBG vbgs vbg 10k
IIB 0 ibias PWL(0 0 1u 5u)
.save v(vrhigh) v(vrmid) v(vrlow) v(xk.vota) i(vdd)

.control
tran 20n 16u
linearize
let vrhigh = v(vrhigh)
let vrmid = v(vrmid)
let vrlow = v(vrlow)
let i_vdd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata dc.wav vrhigh vrmid vrlow i_vdd
let vota_end = v(xk.vota)[length(time)-1]
echo "# VOTA at the end: $&vota_end V"
.endc
.end
