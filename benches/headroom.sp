* ketref headroom bench (DR4): Vds - Vdsat of the plan's tight devices at the operating point, schematic only
.include spice/ketref.spice
.include benches/inputs.inc
.include benches/normal_mode.inc
VDD vdd 0 DC {vdd}

.control
op
.include benches/op_check.inc
let hr0 = abs(@n.xk.xcore.xbufh.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xk.xcore.xbufh.xmn1.nsg13_lv_nmos[vdss])
echo "# op bufh pair M1: Vds - Vdsat $&hr0 V"
let hr1 = abs(@n.xk.xcore.xbufh.xmps1.nsg13_lv_pmos[vds]) - abs(@n.xk.xcore.xbufh.xmps1.nsg13_lv_pmos[vdss])
echo "# op bufh fold source MPS1: Vds - Vdsat $&hr1 V"
let hr2 = abs(@n.xk.xcore.xbufh.xmp5.nsg13_lv_pmos[vds]) - abs(@n.xk.xcore.xbufh.xmp5.nsg13_lv_pmos[vdss])
echo "# op bufh output PMOS M5: Vds - Vdsat $&hr2 V"
let hr3 = abs(@n.xk.xcore.xbufm.xmnt.nsg13_lv_nmos[vds]) - abs(@n.xk.xcore.xbufm.xmnt.nsg13_lv_nmos[vdss])
echo "# op bufm tail: Vds - Vdsat $&hr3 V"
let hr4 = abs(@n.xk.xcore.xbufm.xmp5.nsg13_lv_pmos[vds]) - abs(@n.xk.xcore.xbufm.xmp5.nsg13_lv_pmos[vdss])
echo "# op bufm output PMOS M5: Vds - Vdsat $&hr4 V"
let hr5 = abs(@n.xk.xcore.xbufl.xmpt.nsg13_lv_pmos[vds]) - abs(@n.xk.xcore.xbufl.xmpt.nsg13_lv_pmos[vdss])
echo "# op bufl tail: Vds - Vdsat $&hr5 V"
let hr6 = abs(@n.xk.xota.xmp5.nsg13_lv_pmos[vds]) - abs(@n.xk.xota.xmp5.nsg13_lv_pmos[vdss])
echo "# op OTA tail: Vds - Vdsat $&hr6 V"
let hr7 = abs(@n.xk.xota.xm3c.nsg13_lv_nmos[vds]) - abs(@n.xk.xota.xm3c.nsg13_lv_nmos[vdss])
echo "# op OTA cascode M3C: Vds - Vdsat $&hr7 V"
let hr9 = abs(@n.xk.xota.xmn3.nsg13_lv_nmos[vds]) - abs(@n.xk.xota.xmn3.nsg13_lv_nmos[vdss])
echo "# op OTA sink MN3: Vds - Vdsat $&hr9 V"
let hr8 = abs(@n.xk.xota.xmp7.nsg13_lv_pmos[vds]) - abs(@n.xk.xota.xmp7.nsg13_lv_pmos[vdss])
echo "# op OTA output PMOS: Vds - Vdsat $&hr8 V"
.endc
.end
