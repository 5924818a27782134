* ketref bench fixture, normal mode: the controller's reset levels on the switch controls, pads unbonded.
* logic high follows the supply
VTAPH tap_en_h vdd 0
VTAPM tap_en_m vdd 0
VTAPL tap_en_l vdd 0
VFRCH frc_en_h 0 0
VFRCM frc_en_m 0 0
VFRCL frc_en_l 0 0
VSNSH sns_en_h 0 0
VSNSM sns_en_m 0 0
VSNSL sns_en_l 0 0
* powered up: EN follows the supply
VEN en vdd 0
* an unbonded pad: its leakage and its own capacitance hold it (an 80 um pad's metal over the substrate,
* about 0.2 pF; without it the node had no capacitance at all, and a power-up stalled on it)
RPF atest_f 0 1G
RPS atest_s 0 1G
CPF atest_f 0 0.2p
CPS atest_s 0 0.2p
XK vdd 0 vbg ibias vrhigh vrmid vrlow atest_f atest_s en tap_en_h tap_en_m tap_en_l frc_en_h frc_en_m frc_en_l
+ sns_en_h sns_en_m sns_en_l ketref
