# Keeper oscillation behind a wide phase margin

A keeper with K near 300, three times the present value, gave the loop bench 76° at every load with 100 pF, yet a 2 µA load step at 42 µA and typical set up a steady 19 mV oscillation near 1.5 MHz. Just below the threshold the shortfall is small, so the keeper's poles fall to that frequency and its current lags the pass gate. The lag sharpens the output resonance above the crossover until it rises over unity gain. The loop script then read the phase margin at the first unity crossing only, so it did not change.

The loop script now takes the phase margin at the worst of the unity crossings and prints the gain margin at the first −180° crossing beside it (peakstep/loopgain.py). K was lowered to about N, the sense finger's ratio, about 110 at typical (see the note Light-load keeper), which balances the margin with no load, where a stronger keeper helps, against the margin just below T, and both keep 45 degrees. The gain margin with no load and 100 pF is the loop's thinnest figure, 3.9 dB at fast_hot on the nominal devices in `signoff run signoff/ldo.toml` on the extracted core (see the note on C1 and the gain margin).
