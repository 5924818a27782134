* ketref dc bench (rows 1, 2, 7): the whole circuit in normal mode, DAC idle, powered up by a transient
.include spice/ketref.spice
.include benches/normal_mode.inc
* the supply, the bandgap voltage (through its 10 kOhm) and the bias current ramp up together in 1 us
VDD vdd 0 PWL(0 0 1u {vdd})
VBGS vbgs 0 PWL(0 0 1u 0.4)
RBG vbgs vbg 10k
IIB 0 ibias PWL(0 0 1u 5u)
.save v(vrhigh) v(vrmid) v(vrlow) v(xk.vota) i(vdd)

* 1 fF from every node to ground, a numerical aid only (the DC figures are averages): without it the
* transient stopped where the power-down one-shot's boost ends, in 3 of 90 mismatch samples at 20 ns
* steps and in typ sample 8 at 10 and 5 ns (design note "Power-down: the one-shot's snap stopped the dc
* bench and the kick bench's operating point")
.option cshunt=1e-15
.control
* steps of at most 10 ns, as the pd bench's
tran 20n 16u 0 10n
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
