* ketref: the whole reference generator, wiring the blocks (not a listed cell; the benches include it).

* the drawn core
.include ketref_core.spice

.subckt ketref VDD VSS VBG IBIAS VRHIGH VRMID VRLOW ATEST_F ATEST_S EN
+ TAP_EN_H TAP_EN_M TAP_EN_L FRC_EN_H FRC_EN_M FRC_EN_L SNS_EN_H SNS_EN_M SNS_EN_L

* each block's supply through a 0 V source of its own, so that a bench can read each block's current
* (the pd bench's current with EN low, block by block); ngspice gives no subcircuit pin's current
VS_pd VDD vdd_pd 0
VS_bias VDD vdd_bias 0
VS_ota VDD vdd_ota 0
VS_core VDD vdd_core 0
VS_tmux VDD vdd_tmux 0

* power-down: EN (high = on) buffered into en_i and enb_i, and the pull-downs of VOTA and the three
* references while EN is low
Xpd vdd_pd VSS EN en_i enb_i vota VRHIGH VRMID VRLOW ketref_pd

* bias: 5 uA from the bench into IBIAS, one 5 uA reference into each block's own diode (the mux's
* pad followers' too); every mirror off and IBIAS held at VSS while EN is low
Xbias vdd_bias VSS IBIAS iota ibh ibm ibl ibt en_i enb_i ketref_bias

* Cf: 10 pF with the bench's 10 kOhm puts a 1.6 MHz pole on the bandgap's noise and holds the OTA's
* input against its own kick-back
XCf VBG VSS cap_cmim w=57.7u l=57.7u m=2

* OTA, gain 2: INN takes the ladder's midpoint
Xota vdd_ota VSS VBG ota_inn vota iota en_i enb_i ketref_ota
VLOOP_O mid ota_inn 0

* the drawn core (spice/ketref_core.spice): the three followers and the ladder, 4 x 12.5 kOhm; the
* ladder's foot BOT meets VSS here, at the core's VSS pin (DR15)
Xcore vdd_core VSS inh innh VRHIGH ibh inm innm VRMID ibm inl innl VRLOW ibl vota t06 mid t02 VSS ketref_core

* each ladder unit bridged by Cu = 40 pF so that beta = 1/2 stays flat in frequency and the buffers'
* kick-back on MID and T06 decays with Ru Cu = 500 ns (DR2)
XCu1 vota t06 cap_cmim w=57.7u l=57.7u m=8
XCu2 t06 mid cap_cmim w=57.7u l=57.7u m=8
XCu3 mid t02 cap_cmim w=57.7u l=57.7u m=8
XCu4 t02 VSS cap_cmim w=57.7u l=57.7u m=8

* test mux: tap switches, guarded T-switches to the pads with their own force and sense enables,
* switch drivers, the off middle nodes' followers, pad resistors and clamps
Xtmux vdd_tmux VSS vota t06 mid inh inm inl VRHIGH VRMID VRLOW ATEST_F ATEST_S
+ TAP_EN_H TAP_EN_M TAP_EN_L FRC_EN_H FRC_EN_M FRC_EN_L SNS_EN_H SNS_EN_M SNS_EN_L ibt ketref_tmux

* followers, each closed OUT -> INN here (a strap outside the core in the layout)
VLOOP_H VRHIGH innh 0
VLOOP_M VRMID innm 0
VLOOP_L VRLOW innl 0

* Cdec = 20 pF on each reference: the buffers' compensation and the first share of the DAC kick
XCdh VRHIGH_c VSS cap_cmim w=57.7u l=57.7u m=4
* VRHIGH's Cdec has a series rppd (5u x 6u, about 0.35 kOhm): its zero near 20 MHz gives bufh back the
* phase margin that its extraction and the cold fast corner take (49 deg at ff, 1.32 V, -40 C without
* it); the DAC's 4 pF still lands on VRHIGH itself and reaches Cdec within ~1.5 ns
XRdh VRHIGH VRHIGH_c VSS rppd w=5u l=6u b=0 m=1
XCdm VRMID VSS cap_cmim w=57.7u l=57.7u m=4
XCdl VRLOW VSS cap_cmim w=57.7u l=57.7u m=4

* wire estimates (plan, "Wire loads"): the nets between blocks, 0.1 fF/um on Metal2 to Metal4, lengths
* from the floorplan of the core (bufh and bufl side by side, bufm and the ladder beside them, ~300 um
* by 200 um) with the OTA, bias and mux on its ladder side and the Cdec and Cu arrays around it.
* The drawn cells' own wiring is in their extraction, not here.
CWvota vota VSS 30f      ; wire estimate: OTA out to the ladder's TOP and the mux, 300 um
CWt06 t06 VSS 20f        ; wire estimate: ladder to the mux, 200 um
CWmid mid VSS 30f        ; wire estimate: ladder to the mux and the OTA's INN, 300 um
CWinh inh VSS 15f        ; wire estimate: mux to bufh's INP, 150 um
CWinm inm VSS 15f        ; wire estimate: mux to bufm's INP, 150 um
CWinl inl VSS 15f        ; wire estimate: mux to bufl's INP, 150 um
CWouth VRHIGH VSS 30f    ; wire estimate: bufh's OUT to Cdec, the mux and the pin, 300 um
CWoutm VRMID VSS 30f     ; wire estimate: bufm's OUT to Cdec, the mux and the pin, 300 um
CWoutl VRLOW VSS 30f     ; wire estimate: bufl's OUT to Cdec, the mux and the pin, 300 um
CWinnh innh VSS 5f       ; wire estimate: bufh's OUT-to-INN strap outside the core, 50 um
CWinnm innm VSS 5f       ; wire estimate: bufm's OUT-to-INN strap outside the core, 50 um
CWinnl innl VSS 5f       ; wire estimate: bufl's OUT-to-INN strap outside the core, 50 um
CWibh ibh VSS 30f        ; wire estimate: bias to bufh's IB, 300 um
CWibm ibm VSS 30f        ; wire estimate: bias to bufm's IB, 300 um
CWibl ibl VSS 30f        ; wire estimate: bias to bufl's IB, 300 um
CWiota iota VSS 10f      ; wire estimate: bias to the OTA's IB, 100 um
CWibt ibt VSS 20f        ; wire estimate: bias to the mux's follower bias, 200 um
.ends ketref
