# Noise stretch row (60 uVrms), attempt 5: a capacitor across the two filtered taps

Tried: in spice/ketref.spice, VOTA -> Rf -> VOTA_F and MID -> Rf -> MID_F, Cfd from VOTA_F to MID_F,
the mux's tap switches H and L on VOTA_F and MID_F (the offset test's force path then sees no Cfd).
Noise (copies of the fast run deck of attempt 4, ideal R and C): Rf 5k, Cfd 40p: 54.2 uVrms; Rf 8k,
40p: 53.2; 8k, 25p: 56.5; 12k, 25p: 55.2; Rf 2.5k, Cfd 20p with Cc 12 pF (XCC 50u x 160u, XCX
50u x 112u): 58.9. It works mostly as a divider, not as a filter: below 1 / (2 pi 2 Rf Cfd) Cfd adds
to the upper half's Cu, beta rises above 1/2 and VOTA - MID falls to (1 - beta)/beta of the OTA's
noise (1/3 at 40 pF), OTA's part 534 uV^2 against 3023.
Runs with rppd and cap_cmim in the tree: Rf 5k (w=2u l=38u), Cfd 40p: `signoff sim signoff/ketref.toml pm
--corner fast --samples 0`: pm_fast_cold 49.37 deg (at least 50; 55.8 before); `signoff sim
signoff/ketref.toml pd --corner slow --samples 0`: no value, VRHIGH still moved 1.723 mV in the last
2 us of the wake window. Rf 2.5k, Cfd 20p, Cc 12 pF: pm_fast_cold 55.86 deg, pd at slow still moved
0.103 mV in the last 2 us.
Not kept: Cfd across the upper half unbalances the ladder's R-C ratio. The loop holds MID, so the
upper half's capacitance charges only through its own 25 kOhm: a wake leaves VOTA ~0.1 to 0.2 V short
after its slew, relaxing with Ru_up C_up ~1 to 1.3 us (design note "Noise filter: a capacitor across
the ladder's upper half"). The same imbalance takes the OTA loop's phase at fast_cold.
