# Nodes held by a capacitor and a weak tie

MF2's pull gate q and the cancellation gate quiet each hang on 200 fF with a tie of about 210 MOhm to the replica level qr. The tie is a weak-inversion pfet whose gate sits one diode drop below qr, so it conducts exponentially when its node is above qr but gives at most about 0.15 nA when the node is below, because qr is then its source and its gate drive is fixed. Below qr the node climbs at about 0.35 mV/us.

## Failures of the landed regulator

Both were run on the cells of commit 27d01e4 with every leaf extracted, by `signoff sim signoff/ldo.toml power_on supply_sag --corner typical,slow_cold,fast_hot --samples 0`.

- Power-on from a 20 us ramp with en tied to vin: quiet starts at vss on its capacitor, its eight cancellation units hold pg at vin, and vout is 0 V 100 us after the ramp at every corner (power_on 1200 mV at typical, code 15, ready high). q is reset to qr during calibration, quiet was not.
- A sag to 1.30 V for 20 us, code held: while vin is low the ties pull q and quiet down to the lowered qr, and after the return both sit 0.16 V (slow_cold) to 0.39 V (fast_hot) below qr. With quiet low the cancellation units carry more than the pull pair can take, n1 falls to 0.33 V against 0.54 V, and vout was 1.18 % low 10 us after the return at slow_cold and 10 mA (supply_sag 1.1758 %).

## Fix

quiet is reset to qr in calibration by a switch like q's (XMsquiet). For a rise of the supply both nodes are lifted from below by a shared 0.125 uA source through two 1 um switches. quiet moves with the supply and not with the loop (within 15 mV of qr through every load step of the step bench, against 130 to 170 mV for q), so its cancellation unit's current tells a supply step from a load step. A copy of one cancellation unit is compared with four units of 62 nA from nb. Above them the lift runs and two of the units drop out, so it stops near two units, about 20 mV below qr. A small diode on the comparison node holds it near the inverter's threshold, so the lift stops soon after the copy falls below the reference (attempt 4 below). The lift's dead zone of about 50 mV is far above the mismatch of the copy and the reference, so it never runs at rest, and ripple below about 50 mV does not reach it.

From above, the ties' own exponential conduction is the way back. A node 0.25 V above qr falls to 0.1 V above it in a few microseconds, and the last 50 mV take tens of microseconds.

## Nodes checked

The netlists of every cell were read for nodes whose only DC path is a capacitor and a high-impedance tie or a switch that is open in one mode.

| node | held by | way back from below | way back from above |
|---|---|---|---|
| q | cb (200 fF) to cbn, tie XMqb to qr | reset in calibration; the lift while quiet's comparator runs, 0.5 to 0.7 us to within 50 mV after the sag at 1 mA | tie, exponential; from 0.140 to 0.056 V above qr in 30 us at typical, 10 mA |
| quiet | XCquiet (200 fF) to vss, tie XMquiet to qr | reset in calibration (new); the lift, 0.6 to 0.7 us to within 50 mV at typical and slow_cold | tie, exponential; at most 79 mV above qr after the lift stops, at fast_hot, and within 50 mV 9 to 13 us after the return |
| tie | gates of the two ties (about 140 fF), diode XMqd from qr | XMqd conducts exponentially | XMqi sinks 28 nA, about 0.2 V/us |
| rise (new) | XCrise (about 1 pF) to vin, diode XMrd | XMrb, 25 to 50 nA; the sag's falling edge pulls it down to between 0.22 and -0.22 V, and it is back at its rest level before the supply returns | XMrd conducts exponentially |
| n1c | C1 to vout, open in calibration | closed to n1 in regulation, which the loop drives | as from below |
| cbn | cb to q | switched to n1 or ta in every mode | as from below |
| ref, dref, pb, nb, push, pull, mid, sense, mirror | diode-connected devices at 0.25 uA or more | the diode | its current source |

## Figures with the fix

Every leaf extracted, the rows of `signoff run signoff/ldo.toml` on this tree:

| row | typical | slow_cold | fast_hot |
|---|---|---|---|
| power_on, error 100 us after the ramp (mV) | 1.41 | 1.71 | 1.05 |
| supply_sag, 1 mA (%) | 0.016 | 0.055 | 0.008 |
| supply_sag, 10 mA (%) | 0.087 | 0.324 | 0.003 |
| supply_sag_overshoot, 1 mA (mV) | 83.1 | 85.4 | 78.7 |
| supply_sag_overshoot, 10 mA (mV) | 147.4 | 213.2 | 134.8 |

The code found on the ramp is 15 at every corner against 16 from a steady supply, because the search starts as en passes the logic's input threshold near 0.9 V, while the supply still ramps.

With the sign-off run's supply_sag decks probed (q, quiet, qr and n1 saved), quiet is within 50 mV of qr 0.6 to 0.7 us after the return at typical and slow_cold. At fast_hot it starts 0.29 V low, the lift carries it up to 79 mV past qr, and it is within 50 mV 9 to 13 us after the return. q follows n1 through cb while the loop settles, and at typical and slow_cold with 10 mA it ends 0.13 to 0.14 V above qr and is still 56 to 66 mV above it 30 us after the return. Its pull pair is then weaker, which the loop's push covers, and the tie brings it back.

The supply current rises by about 0.5 uA, the comparator's copy, the rise bias and its mirror's rest current (the note Return from dropout): the quiescent row gives 10.06 uA at typical against 9.59 uA before, and the supply with no load 39.9 uA at fast_hot against 39.4 uA. Between the two sign-off runs the phase margin rows moved by under 3 degrees (58.2 degrees at worst, on a seed), the supply rejection rose from 27.0 to 27.3 dB, and the load step's worst undershoot rose from 274 to 282 mV nominal and from 283 to 295 mV on the seeds, against 300 mV; the extraction also redraws each seed's mismatch, since it renumbers the core's devices.

## Attempts

Each on scratch copies of the extracted core with the devices added to its netlist, slow_cold and 10 mA unless named.

1. quiet reset, and a 25 nA lift of quiet alone without hysteresis: 0.21 % low 10 us after the return, 291 mV of overshoot.
2. Hysteresis, and q lifted with quiet, 25 nA through 0.15 um switches: within 0.03 % at every corner and load, but at fast_hot the switches' leakage at 85 C, with vin minus q across them, held q and quiet 49 mV above qr at rest. The tie turns 0.2 nA into that much, and the phase margin with no load and 100 pF fell from 66.3 to 60.7 degrees. The switches are 1 um long since.
3. Switches straight to qr, with no current limit: 0.24 % at typical and 1 mA, because q was snapped to qr while n1 was 0.1 V low and rose 80 mV above qr when n1 came back. Snapping quiet alone left q low against it and gave 1.12 % at fast_hot and 1 mA.
4. The first drawing (0.125 uA pull-up on the inverter, no diode on the comparison node): within 0.035 % at every corner, but the comparison node had to fall from vin on a few tens of nA, so the lift ran about 1.5 us too long and left quiet 0.28 V above qr at typical and 1 mA. The diode and a 0.5 uA pull-up were added.
