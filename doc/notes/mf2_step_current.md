# MF2's step current

The plan first asked MF2 to deliver at least 50 uA into or out of pg on a step at slow_cold, because pg was taken to swing about 0.6 V between 100 uA and 10 mA. The mf2 block bench steps n1 by 0.6 V up and 0.4 V down in 0.5 us, about ea1's own rails and slew, and `make crossings` (schematic) measured 10.3 uA sourced and 6.1 uA sunk at slow_cold, and 8 to 9 uA at the fast crossings. The shortfall stood in signoff/pending.

## Cause

The 50 uA target rested on a pg swing that the nine-copy pass device no longer has. pg moves 0.30 to 0.40 V between 100 uA and 10 mA, so the heavy edge moves about 0.9 pC through the pass gate and C2: 1.8 uA over 500 ns, 6 uA over 150 ns (K3 of the design review). Reaching 50 uA would have needed both paths scaled by about ten, about 9 uA more idle current and a C2 near 21 pF.

## Fix

The bound is now at least 6 uA each way for the rail step of n1 at every crossing, slow_cold and ss at 85 C among them, with MF2's idle current and small-signal gm unchanged (K3). The pull device XMq, a W/L of 1 whose gate can fall no further than n1 does through the 200 fF coupling capacitor, was split into four units of its old size copying four replica units. The four share the idle current of the one, so idle current and gm stay close to their old values, while a fall of q turns all four on at once. They did not stay exactly: the pull's idle current rose by 8 %, from 0.52 to 0.56 uA at slow_cold (mf2 bench at the crossings), and gmf2 at 100 uA and slow_cold from 17.5 to 19.7 uS (`make operating`), which the placement of C2 takes in (see the note on C1 and the gain margin). The sunk current on the rail step rose from 6.1 to 7.95 uA at slow_cold and is 8.14 uA at ss and 85 C; the sourced current is 9.95 and 7.64 uA there (`make crossings`, doc/crossings.md, schematic). mf2_step_current has left signoff/pending.

The supply cancellation at pg (the note on pg's tracking of vin) copies the pull device, so its copies became four units each as well.
