# Damping at light load: the zero in C2's branch

With no load and 100 pF the loop kept 61 degrees or more of phase margin, but its non-dominant pair sat just under unity gain, so the gain margin was thin and a small step rang. Every figure in this note is on the regulator with every analog leaf extracted, code forced, nominal devices unless a seed is named. Before the change (C1 3.93 pF, C2 2.64 pF, no resistor), `signoff sim signoff/ldo.toml loop step ring step_zero psrr noise --samples 0` at the three corners gave:

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| gain margin, 100 pF, no load / 10 uA / 52 uA (dB) | 3.80 / 4.82 / 5.52 | 4.65 / 5.91 / 7.63 | 3.07 / 3.94 / 3.54 |
| gain margin, 100 pF, three seeds of phase_margin_keeper, worst (dB) | 3.43 | 4.15 | 2.38 (52 uA) |
| phase margin, 100 pF, no load (deg) | 64.5 | 62.6 | 65.7 |
| ring decay of a 10 uA step, 100 pF, from no load / from 10 uA | 0.50 / 0.44 | 0.34 / 0.31 | 0.63 / 0.56 |
| step to no load from 5 mA, 100 pF: peak-to-peak over the last 20 us (mV) | 446.6 | 461.3 | 371.5 |
| step to no load from 300 uA, 100 pF: peak-to-peak over the last 20 us (mV) | 445.4 | 470.2 | 0.48 (settled in 11.1 us) |
| undershoot, overshoot, 100 uA to 10 mA, 20 and 100 pF, worst (mV) | 233.3, 188.6 | 174.8, 157.9 | 282.0, 207.3 |
| supply rejection at 100 kHz, 10 mA (dB) | 29.5 | 27.3 | 33.7 |

With 20 pF the gain margin was 12.8 dB or more, a 10 uA step showed no second extremum of either sign, and both steps to no load settled within 1.7 us. The step to no load at 100 pF kept swinging at about 620 kHz: MF2's push takes pg about half a volt past the pass device's cut-off, the keeper's sink pulls vout down while the pass device is off, and the pass device then turns hard on.

## Attempt 1, a resistor alone, not kept

A kit poly resistor in series with C2 on its pg side puts a left-half-plane zero near the pair. On scratch copies of the extracted runs, with one strip of sky130_fd_pr__res_high_po 0.69 um wide:

| strip length (um), about | gain margin, fast_hot, 100 pF, no load (dB) | ring decay, fast_hot, 100 pF, no load | ring decay with 20 pF, worst | undershoot, fast_hot, 100 / 20 pF (mV) |
|---|---|---|---|---|
| none | 3.07 | 0.63 | 0 | 282.0 / 237.2 |
| 22 (10 kohm) | not run | 0.42 | 0 | not run |
| 44 (20 kohm) | 5.92 | 0.28 | 1.63 | not run |
| 66 (30 kohm) | 7.06 | 0.17 | 0.80 | not run |
| 88 (40 kohm) | 7.95 | 0.10 | 0.83 | 312.5 / 342.1 |

With 40 kohm every step to no load settled within 3.4 us. Two things stopped it. The undershoot rose over the 300 mV of the locked row, and with 20 pF a new ring appeared near 4 MHz. That ring is the pass device's own loop through C2: above the zero, pg follows vout through the resistor into pg's own capacitance (about 1 pF), a pole at 1 / (2 pi Rz Cpg C2 / (Cpg + C2)), 4 MHz with 40 kohm, while that loop crosses over near gm3 C2 / (2 pi (C2 + Cpg) CL), about 4 MHz with 20 pF and no load (gm3 of 0.78 mS with the keeper, from the operating bench below). The loop bench, which breaks only the outer loop at fb, does not see it; the ring row does. Even a ring lobe of 0.4 mV on a 16 mV step counts, since the slow recovery's overshoot of about 2.5 mV then follows a smaller extremum of its sign.

A capacitor of 0.23, 0.5 or 1 pF across a resistor of 30 or 40 kohm left that ring at 0.52 to 0.76 and took up to 1.2 dB of the gain margin, so it was dropped.

## Attempt 2, the large-signal bypass, not kept

A bypass across the resistor was to keep C2's immediate pull on pg for large edges. With the resistor at 15 kohm and C2 at 3.93 pF, scratch copies with pg and c2t saved gave at most 54 mV across the resistor on the heavy edge and 120.5 mV on the light edge (fast_hot, 20 pF), and 310 mV in the step from 5 mA to no load at slow_cold. A bypass that conducts beyond a few hundred millivolts therefore never acts on the locked step's edges, and would act only in the step to no load, where it must not. Two nfet_lvt devices (2 by 0.15 um) diode-connected across the resistor in antiparallel, with their bulks on vss, changed the undershoot at fast_hot and 100 pF from 255.8 to 255.9 mV and the settling after the step to no load at slow_cold not at all (3.913 us). The resistor is small enough that C2 pulls pg at once through it (about 15 ns with pg's capacitance), so no bypass is drawn.

## Attempt 3, a larger C2 with the resistor, supply rejection missed

A larger C2 raises the gain margin with the resistor as without it and lets the resistor stay under the 4 MHz ring. Scratch copies with the resistor at 15 kohm gave:

| C2 unit (um) | C2 (pF) | gain margin, 100 pF, no load, fast_hot / typical / slow_cold (dB) | phase margin there, worst (deg) | ring decay, worst | supply rejection, slow_cold, 100 pF (dB) |
|---|---|---|---|---|---|
| 18 | 2.64 | not run | not run | not run | 27.48 |
| 20 | 3.26 | 6.40 / 7.48 / 8.85 | 61.3 | 0.21 | 26.28 |
| 22 | 3.93 | 7.37 / 8.49 / 9.99 | 58.4 | 0.13 | 25.05 |
| 24 | 4.67 | 8.27 / 9.45 / 11.11 | 56.0 | 0.09 | not run |

The supply rejection falls about 1.2 dB for every 0.33 pF of C2, with or without the resistor (27.33, 26.11 and 24.85 dB with 18, 20 and 22 um units and no resistor), because pg follows vin at 100 kHz and C2 carries that motion into vout. At 3.93 pF the steps to no load settled within 3.9 us and the undershoot fell to 255.8 mV, but the rejection stood under its 26 dB.

## Attempt 4, C1 down with C2 up, not kept

A smaller C1 recovers rejection, about 0.6 dB for each 0.5 um of C1's unit, and costs about as much gain margin as C2 buys. With C1 units of 20, 20.5 and 21 um, C2 units of 21 to 22 um and 20 to 23 kohm, the rejection was 26.0 to 27.0 dB, the worst gain margin on the three seeds of phase_margin_keeper 5.4 to 6.1 dB, the phase margin down to 47 degrees, and every combination showed a ring lobe with 20 pF. A capacitor of 0.23 to 1 pF from vin to pg left the rejection where it was (25.0 dB), since pg already follows vin, and took gain margin.

## Kept

C1 stays at 3.93 pF, C2 is four units of 20 um (3.26 pF), and the resistor is two strips of 15 um in series (15.2 kohm at typical, from an operating point of the two strips alone). The placement below asks for exactly that C2 at slow_cold and 100 uA once pg's own 1.0 pF is counted. The strips were first drawn 16.5 um long, which gave 6.71 dB at fast_hot with no load but a ring lobe with 20 pF at typical and 10 uA (a decay of 5.9 by the ring script), so they were shortened to 15 um.

`signoff sim signoff/ldo.toml loop ring step_zero step psrr noise` at the three corners with the rows' own seeds, every analog leaf extracted, gave:

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| gain margin, 100 pF, no load / 10 uA / 30 uA / 70 uA (dB) | 7.56 / 8.74 / 9.60 / 11.62 | 8.93 / 10.45 / 10.05 / 14.98 | 6.48 / 7.47 / 8.57 / 9.23 |
| gain margin, 100 pF, three seeds, no load / 52 uA, worst (dB) | 6.59 / 8.96 | 6.47 / 12.19 | 5.63 / 6.79 |
| gain margin, 100 uA to 10 mA, 20 and 100 pF, worst (dB) | 14.42 | 18.13 | 11.89 |
| phase margin, worst over the points and seeds of every phase-margin row (deg) | 60.7 | 58.7 | 61.9 |
| ring decay, worst over 0 and 10 uA, 20 and 100 pF | 0.10 | 0.03 | 0.20 |
| step to no load from 5 mA and 300 uA, settling, worst (us) | 3.84 | 4.18 | 3.82 |
| step to no load, peak-to-peak over the last 20 us, worst (mV) | 0.034 | 0.078 | 0.073 |
| undershoot, overshoot, 20 and 100 pF, nominal and seeds, worst (mV) | 239.7, 189.7 | 205.9, 163.8 | 265.4, 209.8 |
| supply rejection at 100 kHz, 10 mA (dB) | 29.61 | 26.06 | 31.83 |
| output noise, 100 pF (uVrms) | 146.8 | 124.3 | 165.6 |

With 20 pF no 10 uA step shows a second extremum of either sign. The supply current with no load is unchanged (39.9 uA at fast_hot).

The clean clone's `signoff run signoff/ldo.toml` on the same tree gave these figures again, and moved the rows that the zero was not aimed at as follows (before, after): error after trim 3.14 and 3.25 mV (fast_hot sample 3), start-up 46.4 and 46.4 us, quiescent current 10.06 and 10.16 uA, model error 0.89 and 0.50 mV with 0 LSB on every seed, power-on 1.71 and 1.45 mV, supply sag 0.32 and 0.37 %. The error with the code held across temperature rose from 3.12 to 6.49 mV at worst on the corners' seeds (fast_hot sample 1, codes 7 found at -40 C and 9 at 85 C, under its 10 mV); the cause was not analysed.

On the seeds of this change the gain margin missed 6 dB on two of the three at fast_hot, 100 pF and no load (5.63 and 5.94 dB), and the row stood in signoff/pending with its attempts. The supply monitor's and2 in ctrl later moved every seed's mismatch draw, and on the new seeds the row is met at 6.25 dB at worst (doc/notes/power_on_reset.md), so the margin is thin rather than mended. `make light-load` on the same tree, with the 2 uA grid around the keeper's threshold, found no other point under 6 dB except sample 2 at 1 and 2 uA (5.75 and 5.86 dB), and kept 6.48 dB on the nominal devices. The next lever is the pass current that the keeper holds with no load, which sets gm3 there; it costs supply current with no load and moves the keeper's threshold, so it was not tried here.

## Placement with pg's capacitance

pg's own capacitance divides what C2 returns to the pass gate, so above pg's pole the output stage acts as gm3 C2 / (C2 + Cpg). `python3 -m peakstep.butterworth` now takes --cpg and solves the placement for C2 with it, and prints the zero 1 / (2 pi C2 (Rz - 1 / gm3)) for --rz and --c2. With the gm values of `signoff sim benches/schematic.toml operating --corner typical,slow_cold,fast_hot --schematic --samples 0 --at iload=0,100u` (gm3 with no load counts the keeper's K times the sense finger's gm, as in the design notes), Cpg of 1.0 pF (the pass array at 100 uA, pass block bench) and 1.5 pF (with the drivers' drains and wiring, an estimate), Rz of 15.2 kohm and C2 of 3.26 pF:

| point | C1, C2 without Cpg (pF) | C1, C2 with Cpg 1.0 pF | C1, C2 with Cpg 1.5 pF | zero (MHz) | drawn C1, C2 (pF) |
|---|---|---|---|---|---|
| slow_cold, 100 uA | 1.97, 2.48 | 2.58, 3.27 | 2.81, 3.56 | 3.32 | 3.93, 3.26 |
| typical, no load | 4.92, 7.68 | 5.51, 8.64 | 5.77, 9.06 | 3.51 | 3.93, 3.26 |
| slow_cold, no load | 5.22, 6.95 | 5.91, 7.90 | 6.20, 8.31 | 3.51 | 3.93, 3.26 |
| fast_hot, no load | 4.52, 7.89 | 5.05, 8.86 | 5.28, 9.28 | 3.50 | 3.93, 3.26 |

With no load the placement asks for two and a half times the drawn C2, which the supply rejection forbids; the zero stands in for the rest. The loop bench's figures for the drawn values are in the table above.

## The resistor in the noise analysis

The kit's resistor model makes thermal noise in `.noise`: with the drawn strips the noise bench gave 146.790 uVrms at typical and 100 pF (scratch copy of the run with the strips at 15 um), 146.792 uVrms with two ideal 7590.3 ohm resistors in their place, and 146.558 uVrms with the same resistors noiseless, so the resistor adds about 8 uVrms in quadrature.

## Layout failure

The strips were first placed after the last capacitor of the row. The tracks of pg and vss in channel C then ran under the supply-rise capacitor, whose bottom plate rises on metal3 from the vin track through the tracks above it, and `signoff run signoff/core.toml` failed lvs with vin, vss and pg shorted. The strips now stand beside C2, where the tracks of pg and vss already end, and the capacitors to their right moved right by the strips' width; the core stays 269.8 um wide and grows to 134.0 um in height for the track of c2t (`make layout`).
