# MF2 short of its step current

The plan asks MF2 to deliver at least 50 uA into or out of pg on a step at slow_cold, because pg swings about 0.6 V between 100 uA and 10 mA there. The mf2 block bench steps n1 by 0.6 V up and 0.4 V down in 0.5 us, about ea1's own rails and slew, and `make crossings` (schematic) measures 10.3 uA sourced and 6.1 uA sunk at slow_cold, and 8 to 9 uA at the fast crossings (doc/crossings.md). A step of 100 mV gives 2 to 5 times the idle current, so the stage is class AB, but it is not strong.

The pull device XMq is a W/L of 1 copied 1:2 into pg, and its gate can fall no further than n1 does through the 200 fF coupling capacitor. The push side is limited by its replica XMi, one ea1 load unit. Reaching 50 uA needs both paths scaled by about ten with their idle currents kept, and a larger coupling capacitor to drive the wider gate, which changes gmf2 and so the placement of C2.

The load-step rows do not need it at present. `signoff run signoff/ldo.toml` gives at most 234 mV of undershoot and 174 mV of overshoot at the worst corner on the schematic, against 300 mV, because C2 couples most of the output's move straight onto pg. On the extracted core the same run gives at most 271 mV of undershoot and 193 mV of overshoot, both at fast_hot, so the step rows keep 29 mV and 107 mV of margin (doc/extraction_shift.md). The shortfall stays in signoff/pending with those figures.
