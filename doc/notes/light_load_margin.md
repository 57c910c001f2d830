# Loop unstable below the minimum load

With C1 at the Butterworth value of the slow_cold corner (1.95 pF), the loop bench at fast_hot and 100 pF gave 52 degrees at 100 uA, 34 degrees at 70 uA and -1 degree at 50 uA, and it rang for four cycles at 1.4 MHz on the light edge of the load step. The output pole gm3/CL falls with the pass current, while the crossover is set by gm1/C1 and stays near 0.9 to 1.2 MHz. At fast_hot gm3 is lowest for a given current, because the pass device is in weak inversion at 85 C, and C1 is smallest, because the MIM is at its low corner.

## Attempt 1, met

C1 was doubled to 3.93 pF as four MIM units of 22 um, which moves the crossover to about 400 kHz. The Butterworth placement's C1 at fast_hot and 60 uA is 4.2 pF (`python3 -m peakstep.butterworth` on the gm values of `make operating` at that point), so the drawn value is close to a placement at the light end. The first stage's bias is unchanged.

A sweep of C1 and C2 at fast_hot and 100 pF (scratch runs of the loop bench, not kept) showed that the margin at light load follows C1, while a larger C2 lowers it: with C1 doubled, C2 at 1, 1.5 and 2 times its value gave 68.5, 55.6 and 45.2 degrees at 30 uA. C2 stays at 2.11 pF.

After the change `signoff run signoff/ldo.toml` gives at least 74 degrees on the schematic from 70 uA to 10 mA at every corner and load capacitance, and the light edge settles in 1.5 us instead of 2.8 us at fast_hot and 100 pF. The margin at 70 uA is now a row of the sign-off configuration (phase_margin_light).

The lower crossover costs supply rejection at 100 kHz, which follows the loop gain there. In the same run the stretch row psrr fell from 27.2 dB to 20.9 dB at slow_cold and 100 pF, and it stands in signoff/pending. The binding rows and the project's margin row come first.

## What is left

The bare loop still needed 30 uA at 100 pF (fast_hot) and 5 uA at 20 pF at the worst corner (`make light-load` on the extracted core; it was 25 uA at 100 pF on the schematic with its estimated wire loads). Below it the margin fell to negative values within a few microamperes, because the output pole drops under the crossover. No placement of two Miller capacitors can reach zero load, where the pass device carries only the divider's 2 uA.

## Attempt 2, met

A keeper at vout that gives way by 100 uA holds the pass current up there (the note Light-load keeper). With it `make light-load` prints 0 uA at every corner with 20 and 100 pF on the extracted core. C1 stays at 3.93 pF, because 3.41 pF left 1.6 dB of gain margin with no load, and C2 is now 2.64 pF (the note on C1 and the gain margin). The psrr stretch row is met at 27.2 dB at slow_cold through pg's tracking of vin, not through C1 (the note on that tracking).
