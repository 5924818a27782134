* ketref dc bench: the whole circuit in normal mode, DAC idle, powered up by a transient.
* Rows 1, 2 and 7: VRHIGH - VRLOW, VRMID - mid and the supply current, averaged over the last 2 us;
* the measurement refuses a reference that moves more than 50 uV peak-to-peak there (DR9).
* Also printed: the operating point of the tight devices (Vds - Vdsat, DR4) and the references.
.include spice/ketref.spice
.include benches/common_normal.inc
* the supply ramps up in 1 us; the bandgap voltage and the bias current are there from the start
VDD vdd 0 PWL(0 0 1u {vdd})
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
