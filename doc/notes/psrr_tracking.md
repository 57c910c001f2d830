# Supply rejection through the pass gate's tracking of vin

The pass device's current follows its gate drive, vin minus pg, and its output conductance. For vout to stay still while vin ripples, pg must follow vin by slightly more than one, 1 + gds3/gm3, which is 1.043 at slow_cold and 10 mA (gm3 82.5 mS, gds3 3.56 mS). Any part of that movement that the amplifier does not make by itself must come from an error at fb, and the error is what reaches vout. The supply rejection at 100 kHz is therefore set by how much the second stage and MF2 carry vin into pg on their own, and by the loop gain that corrects the rest.

## Where the ripple enters

The figures in this section are from ngspice on the deck of the psrr row at slow_cold, 100 pF and C1 of 3.93 pF, taken from `signoff sim signoff/ldo.toml psrr --corner slow_cold --at cload=20p,100p --samples 0 --schematic`, with probe and test lines added by hand. Those scratch decks are not kept.

At 100 kHz pg follows vin at 1.042, close to what the pass device needs, while vout keeps 0.089 of the ripple (21.0 dB). n1 moves by 0.36 of vin to make pg do so.

The node pg is capacitive at 100 kHz. The pass device's Cgs (about 1.4 pF) goes to vin, and C2 with the pass Cgd (2.19 pF) goes to vout, which is nearly still. To follow vin, pg must therefore be fed about jωC2 times vin, 1.4 µA/V at 100 kHz, by the stages that drive it. The drain conductances of the output devices of ea2 and MF2 are 17 to 68 nS at their 0.25 µA in the same deck's operating point, far below that admittance, so the rail that each output device's drain is referenced to hardly matters. Likewise 2 pF added from pg to vin left the figure at 21.0 dB, because a capacitor to vin carries nothing once pg already follows vin.

The dominant entry is MF2's pull device XMq. Its source is vin, but above the 4 kHz corner of its tie the gate q follows n1 through the 200 fF coupling capacitor and not vin, so the supply ripple lands on its gate drive in full. With gm of 3.9 µS and its 1:2 mirror, it pulls about 7 µS times vin out of pg, which is five times the capacitive current that pg needs, and with the wrong sign. The push path and ea2 take n1 against vss and copy it through mirrors on vin, so their currents into pg carry no supply term. In the scratch runs q followed vin at only 0.36, the same as n1. A test transconductance of 7.6 µS from an AC source of vin into pg raised the figure to 31.4 dB, and 6.5 µS to 33.4 dB. A capacitor of 1 pF from the push or the class-A mirror node to vss, which feeds pg a current of jωC times vin through the mirror, gave only 0.3 to 0.5 dB.

## Attempt 1, not kept

A 400 fF MIM capacitor (14 by 14 µm) from q to vin makes q follow vin more closely. The same capacitor divides n1's signal at q, so the pull path's gm falls with its supply term.

`signoff sim signoff/ldo.toml psrr --corner slow_cold --at cload=100p --samples 0 --schematic` gave 29.0 dB, and 31.3 dB with C1 at about 3.3 pF. The loop bench at slow_cold (`signoff sim signoff/ldo.toml loop --corner slow_cold --at iload=70u,100u,10m --at cload=20p,100p --samples 0 --schematic`) lost 3.9 to 4.6 degrees at every point, to 69.6 degrees at 70 µA and 100 pF. The mf2 block bench at slow_cold (`signoff sim benches/schematic.toml mf2 --corner slow_cold --samples 0 --schematic`) gave 2.3 µA out of pg on the rail step of n1, against 6.1 µA before, and a sink ratio of 1.45 against the bound of 2. MF2's small-signal gm and its sinking on a step must stay as they are, so the capacitor was removed.

## Attempt 2, not kept

A copy of XMq, whose gate is held to vss at 100 kHz, carries the same supply term into pg with the right sign and leaves n1's path alone. Its gate node quiet rests at qr through a copy of the tie, which shares the tie's gate bias, and a 200 fF MIM capacitor to vss holds it at AC, so quiet takes the same small share of vin that q does. An nb unit (1 by 4 µm) at pg sinks the copy's idle current. One copy cancels half of the pull pair's term.

The same psrr and loop runs gave 27.3 dB at slow_cold and 100 pF, 29.2 dB with C1 at about 3.3 pF, and 73.7 degrees at worst against 74.3 degrees before. The quiescent bench (`signoff sim signoff/ldo.toml iq --corner typical --samples 0 --schematic`) gave 8.68 µA against 8.45 µA. The figure meets 26 dB by 1.3 dB on the schematic, with little left for the spread, so the full cancellation was tried next.

## Attempt 3, kept

Two copies of XMq, one for each copy of the pull mirror, cancel the pull pair's supply term. With two nb units of 1 by 4 µm as their sinks, the copies carried 0.25 to 0.32 µA each against 0.20 to 0.24 µA in the sinks (operating points of the psrr deck at the three corners, scratch runs), because the copies see vin minus pg across them and the nb units see pg. The excess went into pg, so the loop lowered n1 and the push pair and ea2 carried it away. The branches bench then gave 7 % less push current at typical, and the operating bench gave gmf2 5 to 6 % lower at slow_cold and typical. The sinks were shortened to 3.2 µm, which brings the push pair within about 3 % of its former current at 100 µA at the three corners, in the same scratch runs. At 10 mA pg is lower, the copies carry more and the sinks less, and the push pair runs 5 to 11 % under its former current there.

The pull copies and the tie are unchanged, the new devices stand beside them in mf2, and the ports of mf2 and core are the same. The branches bench prints the copies' current as cancel_ua.

### Supply rejection

From `signoff sim signoff/ldo.toml psrr --corner slow_cold,typical,fast_hot --at cload=20p,100p --samples 0 --schematic` (20 and 100 pF agree within 0.001 dB), and for the C1 column the same run with C1's four units drawn at 20.1 µm in place of 22 µm for that run only:

| corner | before, C1 3.93 pF (dB) | kept, C1 3.93 pF (dB) | before, C1 about 3.3 pF (dB) | kept, C1 about 3.3 pF (dB) |
|---|---|---|---|---|
| slow_cold | 20.97 | 31.14 | 22.58 | 32.28 |
| typical | 21.54 | 35.09 | 23.12 | 36.61 |
| fast_hot | 22.14 | 36.98 | 23.71 | 38.97 |

### Constraints

Every figure below is on the schematic, before and after the change.

| check | run | before | kept |
|---|---|---|---|
| phase margin, 70 µA to 10 mA, 20 and 100 pF, worst, which is at 70 µA and 100 pF in every case (deg) | loop at each corner, `--at iload=70u,100u,10m --at cload=20p,100p` | 74.28, 74.31, 74.51 | 73.96, 74.32, 74.55 |
| loop gain at 100 µA and 10 mA, slow_cold (dB) | same | 86.5, 83.6 | 82.9, 79.4 |
| undershoot, 20 and 100 pF (mV) | step at slow_cold and fast_hot, `--at cload=20p,100p` | 145.4, 156.8 and 210.4, 232.4 | 146.1, 157.4 and 210.6, 232.6 |
| overshoot, 20 and 100 pF (mV) | same | 130.0, 109.6 and 173.0, 139.4 | 132.0, 111.5 and 174.1, 140.5 |
| recovery after the heavy edge (µs) | same | 1.37, 1.37 and 1.26, 1.26 | 1.38, 1.38 and 1.26, 1.26 |
| recovery after the light edge (µs) | same | 1.23, 1.37 and 1.14, 1.54 | 1.23, 1.38 and 1.14, 1.54 |
| dropout at −40 and 85 °C (%) | line at slow_cold, `--at temp=-40,85` | 0.0096, 0.0085 | 0.0128, 0.0100 |
| quiescent current (µA) | iq at typical | 8.45 | 9.01 |
| MF2's idle current (µA) | branches at each corner | 1.22, 1.56, 1.82 | 1.21, 1.56, 1.84 |
| gmf2 at 100 µA (µS) | operating at each corner | 17.46, 17.65, 18.11 | 17.17, 17.71, 18.22 |
| gm2 at 100 µA (µS) | same | 4.90, 5.20, 5.40 | 4.76, 5.23, 5.46 |
| output noise, 100 pF (µVrms) | noise at each corner, `--at cload=100p` | 114.5, 134.7, 150.3 | 126.2, 146.9, 162.5 |
| error at 1 mA after calibration (mV), code | startup at each corner | 0.98, 1.90, 2.54, code 16 | 0.83, 1.86, 2.52, code 16 |

Triples are slow_cold, typical and fast_hot, and pairs within a cell are slow_cold then fast_hot. Each run is `signoff sim` on signoff/ldo.toml (loop, step, line, iq, psrr, noise, startup) or benches/schematic.toml (branches, operating) with `--samples 0 --schematic` and the corner named.

### Cost

The quiescent current rises by 0.55 µA at typical, the copies' own current (0.49 to 0.61 µA over the corners). The four added drains lower the loop's DC gain by 3 to 4 dB, and the load regulation from 100 µA to 10 mA grows from 0.45 to 0.71 mV at slow_cold (the operating points printed by the loop runs above). The noise estimate rises by about 12 µVrms, against its 300 µVrms stretch limit.

The mf2 block bench (`signoff sim benches/schematic.toml mf2 --corner slow_cold,fast_hot --samples 0 --schematic`) counts the new devices as part of MF2's output. Because that bench lets pg fall during the rail step of n1, their net current turns against the pull, and it gives 5.9 µA out of pg at slow_cold against 6.1 µA before (8.03 and 7.95 µA at fast_hot). In calibration pg sits at vin and the copies carry nothing, while the sinks draw 0.49 µA at slow_cold and 0.62 µA at fast_hot through the pg pull-up in the same bench. The 6 µA that the architecture asks of MF2 on a rail step at slow_cold is missed there by 0.1 µA, while the step rows moved by 2 mV at most.

The layout does not carry the new devices yet, so the rows on the extracted core, the psrr stretch row among them, still give their former figures. The mismatch runs of the loop, the quiescent current and MF2's idle current, the crossings and the trim rows on seeds were not run with the change.

## With the pull device in four units

The pull device was later split into four units of its old size, copying four replica units, for more current on a fall of n1 at the same idle current (MF2's step current, in its own note). The rest level at q then sets 0.0625 uA in a single unit, so each copy became four units as well, eight in all, and the copies keep the pull pair's gm and idle current. The cancellation's capacitor is drawn with its bottom plate on quiet, whose track is the lowest that reaches it, and its substrate capacitance adds to the hold.

With both changes, `signoff sim signoff/ldo.toml psrr --corner slow_cold,typical,fast_hot --at cload=100p --samples 0 --schematic` gives 31.5, 36.5 and 35.9 dB, and the same run on the extracted core (without `--schematic`) gives 28.2 dB at slow_cold. The wiring of the new devices at pg costs the rest of the schematic's margin.

