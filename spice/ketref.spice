* ketref: the whole reference generator, wiring the blocks (not a listed cell; the benches include it).
*
* VBG (0.4 V through the bench's 10 kOhm) -> OTA (gain 2 through the ladder) -> VOTA = 0.8 V;
* ladder taps VOTA, T06 = 0.6 V, MID = 0.4 V -> tap switches -> three followers -> VRHIGH, VRMID, VRLOW.
* Each follower's loop and the OTA's loop close here through a 0 V source, so that the pm bench can
* inject at INN (DR7) without a copy of this wiring; in the layout each is a strap outside the cell.
* cap_cmim is ~1.50 fF/um2: a 57.7 um square unit is 5.0 pF.

.subckt ketref VDD VSS VBG IBIAS VRHIGH VRMID VRLOW ATEST_F ATEST_S
+ TAP_EN_H TAP_EN_M TAP_EN_L TST_EN_H TST_EN_M TST_EN_L

* bias: 5 uA from the bench into IBIAS, one 5 uA reference into each block's own diode
Xbias VDD VSS IBIAS iota ibh ibm ibl ketref_bias

* Cf: 10 pF with the bench's 10 kOhm puts a 1.6 MHz pole on the bandgap's noise and holds the OTA's
* input against its own kick-back
XCf VBG VSS cap_cmim w=57.7u l=57.7u m=2

* OTA, gain 2: INN takes the ladder's midpoint
Xota VDD VSS VBG ota_inn vota iota ketref_ota
VLOOP_O mid ota_inn 0

* ladder, 4 x 12.5 kOhm, each unit bridged by Cu = 40 pF so that beta = 1/2 stays flat in frequency and
* the buffers' kick-back on MID and T06 decays with Ru Cu = 500 ns (DR2)
Xlad vota t06 mid t02 VSS VSS ketref_ladder
XCu1 vota t06 cap_cmim w=57.7u l=57.7u m=8
XCu2 t06 mid cap_cmim w=57.7u l=57.7u m=8
XCu3 mid t02 cap_cmim w=57.7u l=57.7u m=8
XCu4 t02 VSS cap_cmim w=57.7u l=57.7u m=8

* test mux: tap switches, guarded T-switches to the pads, switch drivers, pad resistors and clamps
Xtmux VDD VSS vota t06 mid inh inm inl VRHIGH VRMID VRLOW ATEST_F ATEST_S
+ TAP_EN_H TAP_EN_M TAP_EN_L TST_EN_H TST_EN_M TST_EN_L ketref_tmux

* followers, each closed OUT -> INN here
Xbufh VDD VSS inh innh VRHIGH ibh ketref_bufh
VLOOP_H VRHIGH innh 0
Xbufm VDD VSS inm innm VRMID ibm ketref_bufm
VLOOP_M VRMID innm 0
Xbufl VDD VSS inl innl VRLOW ibl ketref_bufl
VLOOP_L VRLOW innl 0

* Cdec = 20 pF on each reference: the buffers' compensation and the first share of the DAC kick
XCdh VRHIGH VSS cap_cmim w=57.7u l=57.7u m=4
XCdm VRMID VSS cap_cmim w=57.7u l=57.7u m=4
XCdl VRLOW VSS cap_cmim w=57.7u l=57.7u m=4
.ends ketref
