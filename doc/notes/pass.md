# Pass device

The pass device is a standard-threshold sky130_fd_pr__pfet_01v8 with source and bulk at vin, drain at vout and gate at pg. A small PMOS from vin to pg, gated by cal_b, pulls the gate up and holds the device off while cal_b is low.

| port | function |
|---|---|
| vin | supply, 1.65 to 1.95 V |
| pg | pass gate, driven by ea2 and MF2 in regulation |
| vout | regulated output, 1.2 V |
| cal_b | low during calibration, pulls pg to vin, must swing fully to vin when high |

## Size

| instance | device | w (µm) | l (µm) | nf | m | total width (µm) |
|---|---|---|---|---|---|---|
| XMpass | pfet_01v8 | 120 | 0.2 | 12 | 8 | 960 |
| XMpullup | pfet_01v8 | 1 | 0.15 | 1 | 1 | 1 |

The width is set at ss, 1.65 V, −40 °C, where the device must carry 13 mA into 1.2 V with pg at 0.35 V or higher. At 85 °C the same gate voltage gives more current, so the cold end binds. The lvt device was rejected because, sized for the same 13 mA, it has so much overdrive that it is in triode at 10 mA with Vsd 0.45 V (gm/gds of 2 to 5), and it leaks 1 to 9 µA per 100 µm at ff, 85 °C. A length of 0.2 µm gives an intrinsic gain near 20 at 10 mA for about 1.3 pF on pg. At 0.15 µm the gain is about 7, and 0.25 µm needs 1.5 times the width for 1.8 times the gate capacitance. These comparisons come from a sweep of candidate devices at the four corners below, which is not kept as a bench.

The m=8 copies and nf=12 fingers were checked to scale the current exactly 8 times and 12 times in ngspice. Because the kit's threshold correction uses the instance width, 12 fingers carry 2.7 % more than one 120 µm finger.

## Operating points

Every figure below is from benches/blocks/pass.sp with vout held at 1.2 V by a source, schematic, at the corner named in each column. The capacitances, gm and gds are from a 1 MHz ac analysis at the terminals. Cpg is the total capacitance on pg with vin and vout at ac ground, so it contains Cgd and the pull-up drain. Cgs is Cpg minus Cgd.

| figure | ss, 1.65 V, −40 °C | ss, 1.65 V, 85 °C | tt, 1.8 V, 27 °C | ff, 1.95 V, 85 °C |
|---|---|---|---|---|
| pg at 100 µA (V) | 0.704 | 1.004 | 1.055 | 1.391 |
| pg at 1 mA (V) | 0.586 | 0.833 | 0.906 | 1.218 |
| pg at 10 mA (V) | 0.394 | 0.585 | 0.690 | 0.979 |
| pg at 13 mA (V) | 0.357 | 0.539 | 0.650 | 0.938 |
| gm at 100 µA (mS) | 1.99 | 1.39 | 1.56 | 1.35 |
| gds at 100 µA (µS) | 60.8 | 47.4 | 53.2 | 54.9 |
| Cpg at 100 µA (fF) | 986 | 899 | 931 | 908 |
| Cgs at 100 µA (fF) | 920 | 832 | 864 | 844 |
| Cgd at 100 µA (fF) | 66.7 | 67.1 | 66.8 | 64.3 |
| gm at 10 mA (mS) | 75.9 | 61.8 | 70.6 | 66.8 |
| gds at 10 mA (mS) | 3.46 | 3.39 | 3.05 | 3.16 |
| Cpg at 10 mA (fF) | 1309 | 1262 | 1280 | 1260 |
| Cgs at 10 mA (fF) | 1240 | 1191 | 1216 | 1200 |
| Cgd at 10 mA (fF) | 68.8 | 70.8 | 64.4 | 59.3 |
| Vsd at 10 mA (V) | 0.45 | 0.45 | 0.60 | 0.75 |
| Vsg − \|Vth\| at 10 mA (V) | 0.222 | 0.262 | 0.233 | 0.241 |
| Vdsat at 10 mA (V) | 0.222 | 0.274 | 0.242 | 0.258 |

The device is in saturation at 10 mA at every corner, with at least 0.18 V between Vsd and the model's Vdsat. Its gain gm/gds is 18 to 23 at 10 mA and 25 to 33 at 100 µA. For the loop, gm3 at 100 µA, slow and cold, is 1.99 mS, and the pass device's Cgd of about 70 fF is part of C2.

The model's own gm and Cgs are taken inside the contact resistance and without overlap capacitance. At 10 mA its gm is 2 % above the terminal value, and its Cgd is under 15 fF, so the ac figures are the ones to use.

## Calibration

During calibration pg is held by the pull-up alone. The testbench loads pg with a 1 µA sink in place of the leakage of the gate drivers that are held off, and reports the drop below vin and the pass current into vout.

| figure | ss, 1.65 V, −40 °C | ss, 1.65 V, 85 °C | tt, 1.8 V, 27 °C | ff, 1.95 V, 85 °C |
|---|---|---|---|---|
| pull-up on-resistance (kΩ) | 4.09 | 4.01 | 3.10 | 2.47 |
| pg below vin with 1 µA (mV) | 4.6 | 4.5 | 3.6 | 3.0 |
| pass leakage into vout (nA) | 0.0036 | 0.22 | 0.0078 | 2.4 |

The worst leakage, 2.4 nA at ff, 1.95 V, 85 °C, is under 0.003 % of the 100 µA minimum load.

## Caveats

Series resistance of the vin and vout wiring is not modelled. At 13 mA, slow and cold, pg sits 7 mV above its 0.35 V floor, which about 0.5 Ω of source wiring would use up. A ninth copy (m=9) raises that margin to 24 mV (a scratch run of the same testbench) if the wiring estimate is larger.

If cal_b is driven from a rail below vin, the pull-up conducts in regulation and loads pg.
