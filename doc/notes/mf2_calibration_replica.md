# MF2's push replica on in calibration

The mf2 block bench (benches/blocks/mf2.sp, run by `signoff sim` at the crossings on the schematic) showed 36 uA from vin at slow_cold during calibration with n1 high, and 24 uA at the fast crossings. In calibration n1 swings to a rail on every decision. The minimum PMOS that holds the push node at vin could not hold it against the replica XMi, whose gate is n1, so the push node fell to about 0.85 V and the push pair came on. pg was not disturbed, because the pass pull-up holds it at vin, but the calibration current was four times the regulator's idle current.

A foot switch under XMi, gated by cal_b, now opens the replica in calibration. `make crossings` now gives 0.1 nA in the replica and a push-pair gate drive of a few microvolts at every crossing, and the idle currents in regulation moved by under 1 %.
