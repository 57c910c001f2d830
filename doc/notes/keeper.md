# Light-load keeper

The keeper holds the pass current near its threshold T at light load, where the loop has no margin on the pass device alone. The sense finger in the pass cell carries a sample of the pass current into sense, where a reference Ik from nb sinks it. While the finger carries less than Ik, a PMOS diode supplies the shortfall, a 1:8 copy mirrors it into an NMOS foot, and a 1:10 sink draws K times the shortfall from vout. The pass device then carries the load plus the sink current, so with no load it settles near half of T. Above T the sense node rises to within tens of millivolts of vin, the finger leaves saturation and carries exactly Ik, and the diode, copy and sink are off. The keeper therefore costs only Ik at any load above T, 1 mA included. In calibration pg sits at vin, the keeper is fully on and its copy draws about 3.8 µA more from vin, while vout is held at 0 V. The start-up bench at typical still finds code 16 with 1.90 mV of error, as before the keeper.

| port | function |
|---|---|
| vin | supply |
| vss | ground |
| sense | drain of the pass cell's sense finger |
| vout | regulated output, where the sink draws |
| nb | NMOS bias reference of the bias cell, 0.25 µA per µm of a 2 by 4 µm unit |

## Size

| instance | device | w (µm) | l (µm) | m | reason |
|---|---|---|---|---|---|
| XMik | nfet_01v8 | 2 | 4 | 1 | nb unit, over the nine below |
| XMiks | nfet_01v8 | 2 | 4 | 9 | in series with XMik, 0.9 of a unit |
| XMdiode | pfet_01v8 | 2 | 0.3 | 4 | sets the sense drain at the threshold |
| XMcopy | pfet_01v8 | 2 | 0.3 | 32 | 1:8 |
| XMfoot | nfet_01v8 | 1.5 | 0.3 | 2 | |
| XMsink | nfet_01v8 | 1.5 | 0.3 | 20 | 1:10 |

One nb unit carries 0.52 to 0.55 µA with its drain near vin, so Ik is 0.9 of a unit, made of one unit over nine in series. Each group of m copies carries mult equal to m, so the kit draws its mismatch for the group's whole area.

The sense finger's ratio is not a fixed 108. At L 0.2 its DIBL moves the current about 10 % for each 0.2 V of drain voltage, and the diode sets that voltage at the threshold. The diode at L 0.3 puts the sense drain at 1.22 V at typical, 0.87 V at slow_cold and 1.52 V at fast_hot, so N is about 110, 89 and 135. A diode at L 0.15 raised N further but stayed on above the threshold at fast_hot and drew several microamperes at 100 µA.

K is about 100 at typical, 85 at slow_cold and 110 at fast_hot, including the sink's DIBL at 1.2 V. Most of it is in the PMOS copy because PMOS units match without the kit's narrow-device penalty (see the note on the keeper's sink mismatch). A stronger keeper raises the margin with no load but lowers it just below T (see the note on the keeper's gain margin), and K near N balances the two.

## Figures

From benches/blocks/keeper.sp on the schematic, vout held at 1.2 V, pg swept. T is the pass current where the sink falls to 1 % of its current with the pass device off. No load is the point where the pass device feeds the sink alone.

| figure | slow_cold | typical | fast_hot |
|---|---|---|---|
| T (µA) | 40.7 | 51.5 | 64.0 |
| Ik with its drain near vin (µA) | 0.460 | 0.470 | 0.479 |
| keeper current, pass device off (µA) | 39.2 | 46.0 | 52.3 |
| pass current with no load (µA) | 19.3 | 23.5 | 27.8 |
| pass and keeper supply with no load (µA) | 21.4 | 26.0 | 30.6 |
| added current at 100 µA (µA) | 0.460 | 0.470 | 0.480 |
| added current at 10 mA (µA) | 0.460 | 0.471 | 0.481 |
| sink current at 1 mA (nA) | 0.63 | 0.79 | 1.47 |
| mirror node with no load (pF) | 0.127 | 0.127 | 0.128 |
| mirror pole with no load (MHz) | 50 | 53 | 55 |

Over 16 mismatch seeds (the keeper block bench on the schematic over 16 seeds at each corner, from a scratch copy of benches/schematic.toml whose keeper rows carry samples = 16 (`signoff sim COPY keeper --corner typical,slow_cold,fast_hot --samples 16 --schematic`; no make target runs it)) T has a standard deviation of 8.7 % at typical, 10.9 % at slow_cold and 7.5 % at fast_hot, mostly from the sense finger. Three deviations either side span 28.0 µA at slow_cold to 79.7 µA at fast_hot, which is 0.54 to 1.55 times the typical value. Ik spreads by 6 to 7 %, mostly from the bias cell's own mirrors, and reaches 0.542 µA on the worst of those seeds (fast_hot sample 15) although it stays under 0.5 µA at every corner; the keeper's added current at 100 µA and 10 mA is over 0.5 µA on 13 of the 48 seeds, 0.544 µA at worst, and the mirror node reaches 0.131 pF on the worst seed. Both stand in signoff/pending as keeper_seeds. A larger reference unit, or Ik set a few percent lower, would take the added current under 0.5 µA on the seeds at the cost of T's nominal value; neither was run. The no-load pass current spreads by 6 to 9 %.

The whole regulator draws 28.6, 34.0 and 39.3 µA with no load at slow_cold, typical and fast_hot (supply_no_load, `signoff run signoff/ldo.toml`, extracted core), and 9.59 µA less load at 100 µA and typical (the quiescent row of the same run), against 8.47 µA in the sign-off run before this work, which added the keeper's reference, MF2's split pull and the supply cancellation; their shares were not run apart.

## Loop

With the keeper the loop keeps at least 63.6° from no load to 70 µA and 66.3° from 100 µA to 10 mA at every corner with 20 and 100 pF on the nominal devices, and 58.9° on three seeds at no load and at T (phase_margin_light, phase_margin and phase_margin_keeper of `signoff run signoff/ldo.toml`, extracted core), against a bare loop that lost its margin below 20 to 25 µA at 100 pF. The gain margin is the thinner figure: with 100 pF and no load it is 3.9 dB at fast_hot on the nominal devices (the loop script of the same run) and 3.6 dB at worst on three seeds (`make light-load`, extracted core), and 8 dB or more from 100 µA up.
