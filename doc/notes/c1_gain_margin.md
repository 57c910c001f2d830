# C1 held at 3.93 pF by the gain margin with no load

With the keeper, the bare loop's minimum load no longer bounds the loop, and the window of K1 (design review) asks how far C1 can come down while the keeper's threshold, with its spread, stays above that minimum. C1 of four 20.5 um units (3.41 pF) fits the window: the bare loop needs 25, 30 and 35 uA at slow_cold, typical and fast_hot with 100 pF (loop bench on the extracted core without the keeper, 5 uA steps), under the threshold's 28 uA at slow_cold three deviations down. C1 of 19 um units does not fit, since the bare loop needs 35 uA at slow_cold there.

`make light-load` on the extracted core with C1 at 3.41 pF, in a scratch clone, gave 45 degrees from no load at every corner and both load capacitances, with 52.7 degrees at worst on the three seeds of phase_margin_keeper (slow_cold, 100 pF, no load), against 61.4 degrees with 3.93 pF. The gain margin, which the loop script prints beside the phase margin, fell to 1.6 dB at fast_hot and 100 pF with no load (seeds 1 and 2), against 2.7 dB with 3.93 pF. A loop with under 2 dB of gain margin rings for many cycles on any step at light load, so C1 stays at 3.93 pF.

## Cause

With no load the keeper holds the pass current near half its threshold, where gm3 is about a quarter of its value at 100 uA. The pair of non-dominant poles of the nested Miller loop then sits close to the crossover with a high Q. The phase at the crossover stays near 70 degrees, but the phase falls steeply above it while the loop gain is still near unity, so the gain margin, not the phase margin, closes first as C1 comes down. The Butterworth placement at that point, `python3 -m peakstep.butterworth --gm1 17.362e-6 --gm2 6.0184e-6 --gmf2 23.207e-6 --gm3 0.75e-3 --cload 100e-12` with the pass device's 0.41 mS at fast_hot and no load (`make operating` at iload 0) raised by the keeper's own gm, asks for 4.8 pF of C1 and 8.4 pF of C2.

## Fix

C1 stays at 3.93 pF and C2 was placed again. Scratch clones of the extracted core with C2 of four units of 12, 14, 16.1, 18, 20, 22 and 24 um, loop bench at fast_hot and slow_cold, no load to 10 mA, 20 and 100 pF, gave:

| C2 unit (um) | C2 (pF) | phase margin, 100 pF, no load, fast_hot / slow_cold (deg) | gain margin there (dB) | psrr at 100 kHz, slow_cold (dB) | undershoot, fast_hot, 100 pF (mV) |
|---|---|---|---|---|---|
| 12 | 1.18 | unstable at fast_hot with no load and at 30 uA | | | |
| 14 | 1.60 | 73.8 / 72.0 | 1.5 / 3.4 | | |
| 16.1 | 2.11 | 70.3 / 67.7 | 3.0 / 4.6 | 28.2 | 261.9 |
| 18 | 2.59 | 66.6 / 63.6 | 3.9 / 5.3 | 27.2 | 251.7 |
| 20 | 3.25 | 62.5 / 59.1 | 4.5 / 5.8 | 26.0 | 244.4 |
| 22 | 3.93 | 58.3 / 54.7 | 5.0 / 6.3 | | |
| 24 | 4.67 | 54.2 / 50.7 | 5.4 / 6.6 | 23.5 | 237.8 |

The capacitances are the MIM units' area and fringe as fitted to the drawn 2.11 and 3.93 pF. A larger C2 buys gain margin and undershoot with phase margin and supply rejection. C2 of 18 um units, 2.64 pF, keeps the psrr stretch row with 1.2 dB to spare and the phase margin above 58 degrees on the seeds of phase_margin_keeper, and raises the worst gain margin over those seeds from 2.7 to 3.6 dB (`signoff sim signoff/ldo.toml loop` on the extracted core). The overshoot at fast_hot and 20 pF rose from 198.3 to 203 mV with it.

The gain margin has no row, and 3.6 dB with no load and 100 pF is less than a loop usually keeps. The loop keeps 8 dB or more from 100 uA up.
