# Trip points taken from a coarse sweep

The first calibration run swept inp from -60 to 60 mV about vref in 0.2 mV steps and took each trip point where cmp crosses half the supply. cmp falls from 90 to 10 % of the supply within 46 uV (a 1 uV sweep at typical seed 1, a scratch run on the extracted core), so the crossing that `meas when` interpolates between the two points around the fall can sit almost anywhere between them. A trip point could be off by up to half a step, 0.1 mV or 7 % of an LSB at the input, and bit 0 came out at 1.40 mV against 1.46 mV between codes 00000 and 00001 in regulation at typical seed 1 (scratch runs of the block decks on the extracted core).

Each trip point is now taken in two sweeps: 1 mV steps over +-60 mV, then 10 uV steps over +-1.5 mV about the first crossing, and cmp must be high 1.2 mV below the crossing and low 1.2 mV above it. Bit 0 then weighs 1.468 mV in calibration at that seed, against 1.465 mV between codes 00000 and 00001 in regulation.
