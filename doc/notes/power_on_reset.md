# Power-on reset from the supply monitor

trim_sar's en is the AND of the en pin and the supply monitor's good, taken in ctrl by a kit and2 (sar_en). The monitor holds good low from vin = 0 V until vin passes its rising threshold, so the logic is held in reset while the supply cannot serve the search, even with en tied to vin and with flops that power up in any state. It compares its tap at 0.4 vin with vref, so it holds the reset only while vref is above 0.4 vin: with en tied to vin, vref must be at 0.6 V before vin rises and through every sag, as in the benches (the datasheet's Limitations). The monitor's held input is cal_b: while the search runs, good falls 35 mV under the rising threshold, and once the code is held it falls only below 1.17 V. A sag that the regulator rides through therefore keeps the code with the clock stopped, and a deeper one resets the logic, so ready falls and the search runs again when the supply returns. The clock must run while ready is low. The block itself is described in doc/notes/monitor.md.

| threshold | design | every corner and seed (monitor rows) | window |
|---|---|---|---|
| rising | 1.500 V | 1.476 to 1.513 V | above the floor below, at most 1.60 V |
| falling, search running | 1.470 V | 33 to 38 mV under the rising one | a few tens of mV under it |
| falling, code held | 1.170 V | 1.150 to 1.178 V | at most 1.27 V, under the level at which the pass device still holds vout near 1.2 V at 1 mA (about 1.23 V at ss, -40 C, by hand) |

## Floor of the rising threshold

The search was run on a steady supply from 1.0 to 1.6 V with the monitor bypassed, on nominal devices at every corner and on seeds 1 to 7 at typical and slow_cold, which hold the three largest offsets of the ten typical seeds (2, 6 and 7, codes 13, 19 and 12). doc/supply_floor.md lists every code (`make supply-floor`, peakstep/floor.py). The code found at the corner's supply holds from 1.40 V up on every run, and the highest floor is on slow_cold seed 5, whose code is 15 under 1.40 V and 16 above. On nominal devices the floor is 1.35 V at slow_cold and 1.0 V at typical and fast_hot. At 1.0 V and slow_cold the search no longer works (codes 3, 7 and 31). The rising threshold's lowest value, 1.476 V at fast_hot, is 76 mV above the highest floor.

## Logic in the benches

The input bridges of benches/trim_logic.inc read each input as a fraction of vin and switch at one half of it, and the outputs swing to vin, because trim_sar runs on vin. Before, the bridges compared with half the deck's fixed vdd and drove to vdd, so en tied to vin read as low below about 0.9 V and a sag to 0.8 V reset the logic through en alone, whatever the monitor did. Now en tied to vin reads high from the first instant, as in silicon, and only sar_en resets the logic. Verilator still starts every register at zero; the reset from unknown and arbitrary states is the reset test's (Icarus and Verilator): with en high and good low, it deposits a held code with ready high and then a state in the middle of a search, and both return to the off state.

## Mismatch seeds drawn anew

ngspice draws mismatch device by device in the order of the netlist, and ctrl comes before the core in ldo. The and2 therefore moved every seed's draw: the codes of seeds 1 to 7 at typical went from 7, 15, 17, 20, 15, 15, 14 to 17, 13, 17, 16, 16, 19, 12. The monitor is placed last in ldo and in benches/forced_ldo.inc, so its own devices move no other draw. Every row on seeds is judged on the new draw. The clean clone's `signoff run signoff/ldo.toml` on commit 72fb58e gave:

| row | earlier draw | new draw |
|---|---|---|
| gain_margin_keeper (dB, at least 6) | 5.63, fast_hot, no load, sample 2 | 6.25, fast_hot, 52 uA, sample 3 |
| model_code_typical and model_code (LSB, at most 1) | 0 | 1, typical sample 6 and fast_hot sample 2 |
| model_error_typical and model_error (mV, at most 1.5) | 0.50 | 2.44 and 2.65 on those seeds |
| trim_error_typical and trim_error (mV, at most 10) | 2.59 and 3.25 | 2.81 and 2.86 |
| trim_drift and trim_drift_corners (mV, at most 10) | 5.27 and 6.49 | 4.81 and 3.21 |
| undershoot_seeds and overshoot_seeds (mV, at most 300) | 265 and 210 | 269 and 214 |

gain_margin_keeper is met on the new seeds, so its margin is thin rather than mended. On two seeds the transistors' search ends one code above the model's (18 against 19 and 13 against 14), so the model's error rows miss and stand in signoff/pending. A scratch run of the model bench at typical seed 6 with the monitor replaced by a tie to vin gave the same two codes, so the monitor's devices are not the cause. That run's start-up deck, rerun by hand with the earlier bridges (inputs against half of vdd, outputs to vdd), also ends at code 19 with 2.55 mV, so neither the monitor nor the bridges move the decision; it belongs to the seed.
