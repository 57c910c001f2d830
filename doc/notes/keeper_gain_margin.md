# Keeper oscillation behind a wide phase margin

A keeper with K near 300, three times the present value, gave the loop bench 76° at every load with 100 pF, yet a 2 µA load step at 42 µA and typical set up a steady 19 mV oscillation near 1.5 MHz. Just below the threshold the shortfall is small, so the keeper's poles fall to that frequency and its current lags the pass gate. The lag sharpens the output resonance above the crossover until it rises over unity gain. The phase margin is read at the first unity crossing, so it did not change.

The loop script now prints the gain margin at the first −180° crossing beside the phase margin. K was lowered to about N, which balances the margin with no load, where a stronger keeper helps, against the margin just below T, and both stay above 4.5 dB at the nominal corners.
