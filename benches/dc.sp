* ketref dc bench: the whole circuit in normal mode, DAC idle, powered up by a transient.
* Rows 1, 2 and 7: VRHIGH - VRLOW, VRMID - mid and the supply current, averaged over the last 2 us;
* the measurement refuses a reference that moves more than 50 uV peak-to-peak there (DR9).
* Also printed: the headroom of the tight devices of the plan (Vds - Vdsat at the end of the
* transient, DR4): bufh's pair (its drains), fold sources and output PMOS; bufm's tail and output PMOS;
* bufl's and the OTA's PMOS tails; the OTA's cascode and output PMOS.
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
* DR4: headroom of the tight devices at this corner at the end of the run (Vds - Vdsat, V)
let hr0 = abs(@n.xk.xbufh.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xk.xbufh.xmn1.nsg13_lv_nmos[vdss])
echo "# op bufh pair M1: Vds - Vdsat $&hr0 V"
let hr1 = abs(@n.xk.xbufh.xmps1.nsg13_lv_pmos[vds]) - abs(@n.xk.xbufh.xmps1.nsg13_lv_pmos[vdss])
echo "# op bufh fold source MPS1: Vds - Vdsat $&hr1 V"
let hr2 = abs(@n.xk.xbufh.xmp5.nsg13_lv_pmos[vds]) - abs(@n.xk.xbufh.xmp5.nsg13_lv_pmos[vdss])
echo "# op bufh output PMOS M5: Vds - Vdsat $&hr2 V"
let hr3 = abs(@n.xk.xbufm.xmnt.nsg13_lv_nmos[vds]) - abs(@n.xk.xbufm.xmnt.nsg13_lv_nmos[vdss])
echo "# op bufm tail: Vds - Vdsat $&hr3 V"
let hr4 = abs(@n.xk.xbufm.xmp5.nsg13_lv_pmos[vds]) - abs(@n.xk.xbufm.xmp5.nsg13_lv_pmos[vdss])
echo "# op bufm output PMOS M5: Vds - Vdsat $&hr4 V"
let hr5 = abs(@n.xk.xbufl.xmpt.nsg13_lv_pmos[vds]) - abs(@n.xk.xbufl.xmpt.nsg13_lv_pmos[vdss])
echo "# op bufl tail: Vds - Vdsat $&hr5 V"
let hr6 = abs(@n.xk.xota.xmp5.nsg13_lv_pmos[vds]) - abs(@n.xk.xota.xmp5.nsg13_lv_pmos[vdss])
echo "# op OTA tail: Vds - Vdsat $&hr6 V"
let hr7 = abs(@n.xk.xota.xm3c.nsg13_lv_nmos[vds]) - abs(@n.xk.xota.xm3c.nsg13_lv_nmos[vdss])
echo "# op OTA cascode M3C: Vds - Vdsat $&hr7 V"
let hr8 = abs(@n.xk.xota.xmp7.nsg13_lv_pmos[vds]) - abs(@n.xk.xota.xmp7.nsg13_lv_pmos[vdss])
echo "# op OTA output PMOS: Vds - Vdsat $&hr8 V"
let vota_end = v(xk.vota)[length(time)-1]
echo "# VOTA at the end: $&vota_end V"
.endc
.end
