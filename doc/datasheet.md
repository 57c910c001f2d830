# peakstep-ldo datasheet

peakstep-ldo is a capacitor-less low-dropout regulator on the SKY130 1.8 V devices. It delivers 1.2 V to the readout logic of an image sensor, which has 20 to 100 pF of its own and no pin for an output capacitor, draws 100 uA idle and 10 mA in bursts, and shares a 1.65 to 1.95 V supply with the pixel array. At enable the regulator trims the offset of its error amplifier with a 5-bit successive-approximation search, holds the code and closes the loop. The supply current less load is 10.1 uA, and a keeper keeps the loop stable from no load.

A two-stage error amplifier drives a PMOS pass device, so the loop has three gain stages. Two Miller capacitors nest around them, C1 from vout to the first-stage output n1 and C2 from vout to the pass gate pg. A class-AB stage, MF2, drives pg from n1 in parallel with the class-A second stage, and since neither of its currents is limited by its bias it slews pg through a load step.

```
  vref ──┬──────────────────────── inn ─┐
         └─ TG (cal) ─────────┐         ├─ ea1 ◄── trimdac ◄── trim[4:0], cal (half unit)
  vout ─ divider ─ fb ─ TG ───┴── inp ──┘   │ n1        (eq shorts n1 to ta)
   │                                        │
   ├─ C1 ─ TG ──────────────────────────────┤
   │                                        ├─ ea2 (class A) ── g2 ── TG ──┐
   │                                        └─ mf2 (class AB) ─────────────┴── pg ── pass ── vout
   └─ C2 ─────────────────────────────────────────────────────────────────────── pg

  pass's sense finger ── sense ── keeper ── sinks from vout below its threshold
  g2 ── nand2 (cal) ── cmp ──► trim_sar ──► trim[4:0], cal, eq, ready
  vin ── monitor (vref, cal_b) ── good ── and2 (en) ── trim_sar's en
```

## Pins

| pin | direction | function | wiring limit |
|---|---|---|---|
| vin | supply | 1.65 to 1.95 V, shared with the pixel array; at most 40.3 uA with no load (fast_hot), 10.47 uA less load at 100 uA (typical) | under 0.3 ohm from the supply to the pass array's vin plate |
| vss | ground | carries only the idle current | |
| vout | output | 1.2 V, from no load to 10 mA, into 20 to 100 pF; the lowest load that keeps 45 degrees is 0 uA | under 0.5 ohm from the pin to the load |
| vref | input | 0.6 V reference, driven through 10 kohm in every bench; with en tied to vin it must be at 0.6 V before vin rises and through every sag (Limitations) | |
| ibias | input | 1 uA bias current into the regulator | |
| clk | input | 1 MHz calibration clock of trim_sar; it must run while ready is low, and may stop once ready is high | |
| en | input | enable, active high; low returns trim_sar to the off state. It may be driven by logic on vin or tied to vin, since the supply monitor holds trim_sar in reset below its rising threshold (Supply ramps and sags), provided vref is at 0.6 V before vin rises and through every sag (Limitations) | |
| ready | output | high once the loop is closed with the trimmed code | |
| cal, eq, trim[4:0] | internal | calibration controls from trim_sar, through ctrl's kit cells | |
| cmp | internal | comparator decision from ctrl's nand2 to trim_sar | |

The pass array's drawn straps and diffusion contacts, 0.595 ohm at vin and 0.606 ohm at vout (Layout), take 9 mV of the 24 mV that pg has above its 0.35 V floor at 13 mA, ss, -40 C and 1.65 V: with them in series, pg is 0.365 V there (pass_gate_13m, `signoff run signoff/pass.toml`). The vin limit keeps 11 mV of that margin, and 1.11 ohm would bring pg to its floor. The vout limit keeps the drop to the load under 0.5 mV at the 1 mA at which the error after trim is judged, because the divider senses at the pin.

## Operating conditions

| quantity | range |
|---|---|
| supply vin | 1.65 to 1.95 V |
| temperature | -40 to 85 C |
| load current | 100 uA to 10 mA, and down to no load (Light load section) |
| load capacitance | 20 to 100 pF, no external capacitor |
| load step | 100 uA to 10 mA and back, edges of 500 ns |
| reference | 0.6 V |
| bias current | 1 uA |
| calibration clock | 1 MHz |

Every figure of this datasheet is taken at one of three corners, which bound these ranges:

| corner | process | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.8 | 27 | nominal |
| slow_cold | ss | 1.65 | -40 | high |
| fast_hot | ff | 1.95 | 85 | low |

## Operation

| mode | en | cal | pg | amplifier input | C1 | MF2 | trim_sar |
|---|---|---|---|---|---|---|---|
| off | low | high | pulled to vin | vref | open | off | reset, code 10000 |
| calibrate | high | high | pulled to vin | vref | open | off | searches MSB first, eight clocks a bit, eq high for the first |
| regulate | high | low | driven by ea2 and MF2 | fb | closed | on | code held, ready eight clocks after cal falls |

In calibration both inputs of the first stage sit at vref and the second stage runs as a comparator whose output g2 reaches trim_sar through a nand2 gated by cal. A half unit of the trim DAC is switched in during calibration, so the search rounds rather than truncates. Each bit starts with n1 shorted to ta for one clock, so no decision depends on the previous one. vout stays at 0 V until the loop closes, about 42 us after en rises, and is within 1 % of its final value 46.4 us after en at worst. A stopped clock freezes the search, so an interrupted calibration never closes the loop with a partial code. While pg is pulled to vin the pass device and its sense finger are off, so the keeper is fully on: its copy draws about 3.8 uA more from vin and its sink holds vout at 0 V (doc/notes/keeper.md).

![start-up at typical: vout, cal, ready and the trim code](startup.png)

The start-up at typical with nominal devices, from `make startup` (peakstep/plot.py). The search tries codes 24, 20, 18 and 17, ends at 16, and vout settles 1.7 mV above 1.200 V.

## Electrical characteristics

Every figure in this table is the worst over the corners, load points and mismatch seeds that its row names, from `signoff run signoff/ldo.toml` unless the run column says otherwise. In the netlist column, extracted leaves means the five drawn analog blocks (the core with the error amplifier, C1 and C2, MF2, the trim DAC and the core's switches, the pass device with its sense finger, the divider, the bias mirror and the keeper) extracted from their layouts, with ctrl's kit cells from the kit's netlists, the pass array's straps as resistors and the top level's estimated wire loads between the blocks. A leaf alone is that leaf's extraction in its own configuration, fed by its neighbours' schematics. Model means the Python model on block runs of the extracted leaves. The specification's rows come first, then the rows of the project's own, then the stretch rows, which gate nothing. The Loop, Light load and Load step sections and the curves come from `make curves` and `make light-load`, which were not rerun after the lift of MF2's held nodes and the supply-rise boost were drawn; their figures are those of the previous circuit.

| row | figure | limit | worst | where | netlist | run |
|---|---|---|---|---|---|---|
| function_typical | error after trim, nominal devices, 1 mA | 10 mV | 1.81 mV | typical | extracted leaves | signoff run |
| function | error after trim, nominal devices, 1 mA | 10 mV | 2.40 mV | fast_hot | extracted leaves | signoff run |
| trim_error_typical | error after trim, ten seeds, 1 mA | 10 mV | 2.81 mV | typical sample 4 | extracted leaves | signoff run |
| trim_error | error after trim, three seeds, 1 mA | 10 mV | 2.86 mV | fast_hot sample 3 | extracted leaves | signoff run |
| startup | enable to vout within 1 % | 100 us | 46.4 us | slow_cold | extracted leaves | signoff run |
| phase_margin | phase margin, 100 uA to 10 mA, 20 and 100 pF | 45 deg | 64.2 deg | slow_cold, 10 mA, 100 pF | extracted leaves | signoff run |
| undershoot | undershoot over both edges | 300 mV | 263 mV | fast_hot, 20 pF | extracted leaves | signoff run |
| overshoot | overshoot over both edges | 300 mV | 208 mV | fast_hot, 20 pF | extracted leaves | signoff run |
| recovery_heavy | recovery to 1 % after the heavy edge | 5 us | 1.72 us | slow_cold, 20 pF | extracted leaves | signoff run |
| recovery_light | recovery to 1 % after the light edge | 5 us | 1.92 us | fast_hot, 100 pF | extracted leaves | signoff run |
| dropout | shift of vout from 1.8 to 1.65 V at 10 mA, with the pass array's straps | 1 % | 0.0176 % | slow_cold, -40 C | extracted leaves | signoff run |
| quiescent | supply current less load at 100 uA, clock stopped | 30 uA | 10.16 uA | typical | extracted leaves | signoff run |
| model_code_typical | model against transistors, trim code, ten seeds | 1 LSB | 1 LSB | typical sample 6 | model, extracted leaves | signoff run |
| model_code | model against transistors, trim code, three seeds | 1 LSB | 1 LSB | fast_hot sample 2 | model, extracted leaves | signoff run |
| model_error_typical (missed) | model against transistors, error after trim, ten seeds | 1.5 mV | 2.44 mV | typical sample 6 | model, extracted leaves | signoff run |
| model_error (missed) | model against transistors, error after trim, three seeds | 1.5 mV | 2.65 mV | fast_hot sample 2 | model, extracted leaves | signoff run |
| logic_bench | failures of the logic bench, Verilator and Icarus | 0 | 0 |  | RTL | signoff run |
| logic_reset | outputs unknown after reset, Icarus | 0 | 0 |  | RTL | signoff run |
| flow_setup_slow | worst setup slack, slow Liberty, 5 % derate | 0 ns | 996.134 ns | ss, -40 C, 1.60 V | routed trim_sar | signoff run |
| flow_hold_slow | worst hold slack, slow Liberty, 5 % derate | 0 ns | 0.255 ns | ss, -40 C, 1.60 V | routed trim_sar | signoff run |
| flow_setup_fast | worst setup slack, fast Liberty, 5 % derate | 0 ns | 998.943 ns | ff, -40 C, 1.95 V | routed trim_sar | signoff run |
| flow_hold_fast | worst hold slack, fast Liberty, 5 % derate | 0 ns | 0.127 ns | ff, -40 C, 1.95 V | routed trim_sar | signoff run |
| flow_drc | violations left after detailed routing | 0 | 0 |  | routed trim_sar | signoff run |
| flow_antenna | antenna violations | 0 | 0 |  | routed trim_sar | signoff run |
| dac_range | trim DAC's range at the input, either side | 15 mV | 17.0 mV | slow_cold | extracted core alone | signoff run signoff/core.toml |
| pass_gate_13m | pg at 13 mA through the straps, ss, 1.65 V, -40 and 85 C | 0.35 V | 0.365 V | slow_cold, -40 C | extracted pass leaf alone | signoff run signoff/pass.toml |
| fb_phase | fb's phase behind vout at 1 MHz, with C_ff | 10 deg | 4.60 deg | slow_cold | extracted divider alone | signoff run signoff/divider.toml |
| tail_reference | ea1's tail current from the bias mirror | 1.8 to 2.2 uA | 1.944 uA | slow_cold | extracted bias alone | signoff run signoff/bias.toml |
| keeper_no_load_sink | keeper's sink with no load | 50 uA | 27.75 uA | fast_hot | extracted keeper alone | signoff run signoff/keeper.toml |
| keeper_off_light | keeper's sink with the pass device at 100 uA | 20 nA | 1.74 nA | fast_hot | extracted keeper alone | signoff run signoff/keeper.toml |
| phase_margin_light | phase margin with no load and at 10, 30 and 70 uA, 20 and 100 pF | 45 deg | 61.1 deg | slow_cold, no load, 100 pF | extracted leaves | signoff run |
| phase_margin_keeper | phase margin with no load and at the keeper's threshold of 52 uA, three seeds at each corner, 20 and 100 pF | 45 deg | 56.8 deg | slow_cold, no load, 100 pF, sample 2 | extracted leaves | signoff run |
| gain_margin | gain margin, 100 uA to 10 mA, 20 and 100 pF | 6 dB | 11.9 dB | fast_hot, 100 uA, 100 pF | extracted leaves | signoff run |
| gain_margin_light | gain margin with no load and at 10, 30 and 70 uA, 20 and 100 pF | 6 dB | 6.48 dB | fast_hot, no load, 100 pF | extracted leaves | signoff run |
| gain_margin_keeper | gain margin with no load and at 52 uA, three seeds at each corner, 20 and 100 pF | 6 dB | 6.25 dB | fast_hot, 52 uA, 100 pF, sample 3 | extracted leaves | signoff run |
| ring_decay | ring of a 10 uA load step from no load and from 10 uA, 20 and 100 pF: each extremum against the last of its sign | 0.25 | 0.20 | fast_hot, no load, 100 pF | extracted leaves | signoff run |
| step_zero_settle | settling within 1 % after a 500 ns step to no load from 5 mA and from 300 uA, 20 and 100 pF | 5 us | 4.18 us | slow_cold, 5 mA, 100 pF | extracted leaves | signoff run |
| step_zero_ripple | peak-to-peak of vout over the last 20 us of 40 after that step | 2.4 mV | 0.078 mV | slow_cold, 5 mA, 20 pF | extracted leaves | signoff run |
| supply_no_load | supply current with no load, 100 pF | 60 uA | 40.3 uA | fast_hot | extracted leaves | signoff run |
| power_on | error 100 us after vin ramps from 0 V in 20 us, en tied to vin, 1 mA, 100 pF | 12 mV | 2.04 mV | fast_hot | extracted leaves | signoff run |
| power_on_ready | ready high 100 us after that ramp | high | high | every corner | extracted leaves | signoff run |
| supply_sag | error against vout before the sag, from 10 us after vin returns from 20 us at 1.30 V, code held, 100 pF | 1 % | 0.37 % | slow_cold, 10 mA | extracted leaves | signoff run |
| supply_sag_overshoot | rise of vout above its level before that sag | 300 mV | 202 mV | slow_cold, 10 mA | extracted leaves | signoff run |
| power_on_slow, power_on_slow_ready | error and ready 100 us after vin ramps from 0 V to 1.45 V in 20 us and on at 1 mV/us, en tied to vin, 1 mA, 100 pF | 10 mV, high | 2.23 mV, high | fast_hot | extracted leaves | signoff run |
| power_on_slow_code | code after that ramp against the same seed's start-up from a steady supply | 1 LSB | 0 LSB | every corner | extracted leaves | signoff run |
| power_on_slow_seeds, _ready, _code | the same on seeds 1 to 7 at typical and slow_cold | 10 mV, high, 1 LSB | 2.30 mV, high, 0 LSB | typical sample 4 | extracted leaves | signoff run |
| supply_sag_held, _ready, _code | error from 10 us after vin returns from 20 us at 1.25 V, logic on, clock stopped, 1 and 10 mA, 100 pF; ready and code through it | 1 %, high, 0 LSB | 0.33 %, high, 0 LSB | slow_cold, 10 mA | extracted leaves | signoff run |
| supply_sag_deep, _reset, _ready | error and ready 100 us after vin returns from 20 us at 0.8 V, clock running, 1 mA; ready fell | 12 mV, fell, high | 1.99 mV, fell, high | fast_hot | extracted leaves | signoff run |
| supply_sag_search, _reset, _ready | error and ready 100 us after vin returns from 5 us at 1.40 V in the search's second bit, 1 mA; the logic reset | 12 mV, reset, high | 2.38 mV, reset, high | fast_hot | extracted leaves | signoff run |
| monitor_rise | supply monitor's rising threshold, 16 seeds | 1.46 to 1.54 V | 1.476 to 1.513 V | fast_hot to typical | extracted monitor alone | signoff run signoff/monitor.toml |
| monitor_hysteresis | its fall under the rising threshold while the search runs | 28 to 42 mV | 33.3 to 37.9 mV | slow_cold to fast_hot | extracted monitor alone | signoff run signoff/monitor.toml |
| monitor_fall_held | its falling threshold with the code held | 1.12 to 1.22 V | 1.150 to 1.178 V | fast_hot to typical | extracted monitor alone | signoff run signoff/monitor.toml |
| monitor_low_below | its output under the rising threshold on a ramp from 0 V | 0.1 V | 0.063 V | slow_cold | extracted monitor alone | signoff run signoff/monitor.toml |
| monitor_supply | its supply current | 0.5 uA | 0.381 uA | fast_hot | extracted monitor alone | signoff run signoff/monitor.toml |
| monitor_sag_search, monitor_sag_held | time its output is low in a 5 us sag to 1.40 V (search) and a 20 us sag to 0.8 V (code held) | 3 us, 15 us | 6.0 us, 20.5 us | typical, slow_cold | extracted monitor alone | signoff run signoff/monitor.toml |
| undershoot_seeds | undershoot over both edges, three seeds at slow_cold and fast_hot | 300 mV | 269 mV | fast_hot, 100 pF, sample 2 | extracted leaves | signoff run |
| overshoot_seeds | overshoot over both edges, three seeds at slow_cold and fast_hot | 300 mV | 214 mV | fast_hot, 20 pF, sample 2 | extracted leaves | signoff run |
| trim_drift | error with the code held across -40 and 85 C, ten seeds | 10 mV | 4.81 mV | typical sample 7 | extracted leaves | signoff run |
| trim_drift_corners | error with the code held across -40 and 85 C, three seeds | 10 mV | 3.21 mV | fast_hot sample 2 | extracted leaves | signoff run |
| psrr (stretch) | supply rejection at 100 kHz, 10 mA | 26 dB | 26.08 dB | slow_cold, 100 pF | extracted leaves | signoff run |
| noise (stretch) | output noise from 100 Hz to 1 MHz, an estimate from .noise | 300 uVrms | 163 uVrms | fast_hot, 100 pF | extracted leaves | signoff run |
| undershoot_target (stretch, missed) | undershoot over both edges | 200 mV | 263 mV | fast_hot, 20 pF | extracted leaves | signoff run |
| overshoot_target (stretch, missed) | overshoot over both edges | 200 mV | 208 mV | fast_hot, 20 pF | extracted leaves | signoff run |

The error rows hold |vout - 1.200 V| at 1 mA after the whole circuit has started up with its logic in ngspice through d_cosim. The seeds are fixed mismatch draws, the same for every run. The slow and fast Liberty of the flow rows are the kit's sky130_fd_sc_hd libraries at ss, -40 C, 1.60 V and ff, -40 C, 1.95 V, the slowest and fastest within the supply and temperature ranges. The noise figure is an estimate from .noise, since ngspice has no periodic noise analysis. The rows of the project's own were added by its design reviews: the margin below the specified minimum load, with no load and at the keeper's threshold on seeds, the supply current with no load, the load step on seeds and at 200 mV, the drift of a held code over temperature, the DAC's range on the drawn core alone, and one row on each other drawn leaf alone.

## Trim

One output LSB is about 2.7 mV at typical (two DAC units of 12.1 nA over gm1 of 18.2 uS, doubled by the divider). The DAC spans 17.0 mV either side at the input at slow_cold, where it is smallest, against the specification's 15 mV. The divider's mismatch is not trimmed and stays in the error after trim, with the rounding residual, the comparator's trip offset and the shift from calibration to regulation.

The model (peakstep/model.py) predicts each seed's code and its error before and after trim from five quantities that block runs measure on the extracted core: the comparator's trip point, the five bit weights, the offset in regulation at 1 mA and the divider ratio. On the sixteen seeds of the sign-off run, with every analog block extracted, its code is within one LSB of the transistors' on every seed, and one LSB apart on typical sample 6 and fast_hot sample 2, where the two errors after trim differ by 2.44 and 2.65 mV against 1.5 mV, missed (Limitations). `make spread` runs it on 200 seeds at each corner (doc/spread.csv); that run was made with the core alone drawn and the other blocks on their schematics, and is not repeated in CI. The error before trim is that of code 10000.

| corner | before trim, model, 200 seeds: mean / sigma / worst (mV) | after trim, model, 200 seeds: mean / sigma / worst (mV) | after trim, transistors: worst (mV), signoff run | codes, model |
|---|---|---|---|---|
| typical | 5.12 / 3.93 / 18.32 | 1.33 / 1.06 / 5.33 | 2.81 (ten seeds) | 9 to 20 |
| slow_cold | 5.03 / 3.79 / 17.69 | 1.07 / 0.81 / 4.29 | 0.62 (three seeds) | 7 to 21 |
| fast_hot | 5.24 / 4.08 / 18.58 | 1.92 / 1.26 / 6.04 | 2.86 (three seeds) | 10 to 19 |

![trim codes and errors over 200 seeds a corner](spread.png)

The codes found by the model over 200 seeds a corner (left) and the share of seeds within each error before trim (dashed) and after it (solid), from `make spread`.

## Loop

The compensation follows the third-order Butterworth placement of nested Miller compensation from "Low-Power, High-Transient Response Capacitors-Less Low-Dropout Regulator" (Li, Ma and Teng), Section 2, equation 4, with MF2 and ea2 together as the second stage, gm2e = gm2 + gmf2. The hand values are those of `python3 -m peakstep.butterworth` at slow_cold and 100 pF, at 100 uA and with no load, with the gm values of the operating bench on the schematic (`make operating`); with no load the keeper's gain, K times the sense finger's gm, adds to the pass device's gm3. The simulated values are from the loop bench (Tian's method at fb) with every analog block extracted, `make curves`.

| quantity | hand, 100 uA | hand, no load | drawn or simulated |
|---|---|---|---|
| gm1 | 19.7 uS | 19.7 uS | |
| gm2 | 4.81 uS | 5.09 uS | |
| gmf2 | 19.7 uS | 20.2 uS | |
| gm3 | 2.02 mS | 0.779 mS, 0.387 of it the pass device | |
| GBW, (gm3 - gm2e) / 4 CL | 795 kHz | 300 kHz | crossover 310 kHz at 100 uA, 293 kHz at 10 mA, 337 kHz with no load |
| C1, beta gm1 / GBW | 1.97 pF | 5.22 pF | 3.93 pF drawn |
| C2, gm2e gm3 / 2 GBW (gm3 - gm2e) | 2.48 pF | 6.95 pF | 3.26 pF drawn |
| C2 with pg's own 1.0 pF counted, gm3 C2 / (C2 + Cpg) in place of gm3 | 3.27 pF | 7.90 pF | 3.26 pF drawn |
| zero of Rz in series with C2, 1 / 2 pi C2 (Rz - 1 / gm3) | 3.32 MHz | 3.51 MHz | Rz 15.2 kohm drawn |
| phase margin | about 60 deg | about 60 deg | 64.6 deg at 100 uA, 64.2 deg at 10 mA, 61.1 deg with no load |

C1 is drawn at twice its placed value at 100 uA, which moved the output pole of the lightest loads above the crossover at fast_hot before the keeper was built, and between the two placements. With the keeper a smaller C1 of 3.41 pF still kept 45 degrees from no load, but left 1.6 dB of gain margin there, so C1 stays. C2 is drawn at 3.26 pF, the placement at 100 uA once pg's own capacitance is counted, with a resistor of 15.2 kohm in series on its pg side whose zero near 3.3 to 3.5 MHz damps the output pair at light load, where the placement would ask for two and a half times that C2. A larger C2 or resistor would buy gain margin with no load, but costs the supply rejection at 100 kHz or lets the pass device ring against pg's own capacitance with 20 pF (doc/notes/light_load_damping.md). The crossover is about 0.31 to 0.41 MHz at every corner:

| corner | crossover with no load / 100 uA / 10 mA, 100 pF (kHz) | phase margin with no load / 100 uA / 10 mA, 100 pF (deg) |
|---|---|---|
| typical | 359 / 333 / 312 | 62.4 / 65.4 / 66.1 |
| slow_cold | 337 / 310 / 293 | 61.1 / 64.6 / 64.2 |
| fast_hot | 395 / 369 / 343 | 63.2 / 65.6 / 67.1 |

![loop gain and phase at slow_cold, 100 pF](loop.png)

The loop gain and phase at slow_cold with 100 pF, with no load, at 100 uA and at 10 mA, the corner of the lowest margin in the phase_margin and phase_margin_light rows, from `make curves`. With no load the phase passes -180 degrees just above 1 MHz, where the gain has fallen to about -9 dB at this corner; the zero in C2's branch keeps the gain falling through the output pair, so no resonance lifts it near unity (the gain margin of the Light load section).

## Light load

Below 100 uA the output pole gm3/CL falls with the pass current while the crossover stays. On the pass device alone the loop kept 45 degrees only down to 30 uA with 100 pF. A keeper holds the pass current up below its threshold: a 10 um finger of the pass array on the same gate and source feeds sense, a reference of 0.46 to 0.48 uA from nb takes the finger's current, and about 100 times the shortfall is sunk from vout. Above the threshold the finger carries just the reference, and the keeper costs that alone.

| figure | slow_cold | typical | fast_hot | run |
|---|---|---|---|---|
| keeper's threshold T (uA) | 40.7 | 51.5 | 64.0 | keeper block bench, `make crossings`, schematic |
| keeper's reference, added at 100 uA and 10 mA (uA) | 0.46 | 0.47 | 0.48 | the same |
| supply current with no load, 100 pF (uA) | 29.2 | 34.7 | 40.3 | supply_no_load, signoff run, extracted leaves |
| lowest load that keeps 45 degrees, 20 and 100 pF | 0 uA | 0 uA | 0 uA | `make light-load`, extracted leaves |
| phase margin with no load, 100 pF (deg) | 61.1 | 62.4 | 63.2 | phase_margin_light, signoff run, extracted leaves |
| gain margin with no load, 100 pF (dB) | 8.93 | 7.56 | 6.48 | gain_margin_light, the same run |
| gain margin with no load, 100 pF, three seeds, worst (dB) | 8.79 | 7.39 | 6.32 | gain_margin_keeper, the same run |
| ring decay of a 10 uA step from no load and from 10 uA, 100 pF, worst | 0.03 | 0.10 | 0.20 | ring_decay, the same run |
| settling after a step from 5 mA to no load, 100 pF (us) | 4.18 | 3.84 | 3.82 | step_zero_settle, the same run |

`make light-load` sweeps the loop bench with every analog block extracted at 0, 1, 2, 5, 10, 15, 20, 25, 30, 40, 50, 70 and 100 uA and on a 2 uA grid from 0.4 to 1.5 times the nominal threshold of 52 uA, on the nominal devices and on three seeds, and keeps at least 61.1 degrees on the nominal devices and 58.7 degrees on the seeds (slow_cold, 100 pF, no load). Over 16 seeds at each corner (keeper block bench, schematic, design notes, Load range) the threshold spans 28.0 to 79.7 uA at three deviations, above the 20 to 30 uA that the loop needs on the pass device alone and under 100 uA, so the quiescent row and the trim at 1 mA see only the reference. With 100 pF it keeps at least 6.48 dB of gain margin on the nominal devices (fast_hot, no load) and at least 6 dB on the seeds except on two at fast_hot with no load and up to 2 uA (5.63 dB at worst, sample 2, no load), which stand in signoff/pending; with 20 pF it keeps 16.85 dB or more.

## Load step

![load step and step to no load at fast_hot, 20 and 100 pF](step.png)

Both edges of the load step and a step from 5 mA to no load at fast_hot, the corner of the largest undershoot and overshoot, with every analog block extracted, from `make curves`. On the heavy edge vout dips by 263 mV with 20 pF, the worst of the undershoot row, and by 261 mV with 100 pF, and is back within 1 % after 1.5 us. On the light edge it rises by 208 mV with 20 pF, the worst of the overshoot row, and by 167 mV with 100 pF, where the loop then rings once, dips 198 mV under the settled value (274 mV before the zero in C2's branch) and recovers after 1.9 us. The keeper's sink, which turns on while the pass device is cut off, turns off late on that dip (doc/notes/step_target.md). After the step to no load vout settles within 1 % in 1.7 us with 20 pF and 3.8 us with 100 pF; before the zero it swung about 370 mV peak-to-peak at this corner with 100 pF and did not settle. The step rows keep 37 mV and 92 mV of their 300 mV limits, and miss the project's 200 mV stretch rows.

## Supply ramps and sags

en may be tied to vin, provided vref is at 0.6 V before vin rises and through every sag (Limitations). A supply monitor holds trim_sar in reset through ctrl's and2 until vin passes its rising threshold, so the search runs on a supply that serves it, and flops that power up in any state are cleared. Once the search runs, a fall of vin 35 mV under the rising threshold resets it, and once the code is held only a fall below 1.17 V does. Below that, ready falls and the regulator trims again when the supply returns, so the clock must run while ready is low.

| supply monitor, 16 seeds at every corner | limit | least | greatest |
|---|---|---|---|
| rising threshold | 1.46 to 1.54 V | 1.476 V | 1.513 V |
| fall under the rising threshold, search running | 28 to 42 mV | 33.3 mV | 37.9 mV |
| falling threshold, code held | 1.12 to 1.22 V | 1.150 V | 1.178 V |
| output under the rising threshold, ramp from 0 V | 0.1 V | | 0.063 V |
| supply current | 0.5 uA | 0.228 uA | 0.381 uA |

The figures are the rows of `signoff run signoff/monitor.toml` on the extracted monitor, with vin ramped at 0.5 mV/us. The code found at a steady supply holds from 1.40 V up on every corner and seed that was run (doc/supply_floor.md), 76 mV under the lowest rising threshold.

| figure, every leaf extracted, 1 mA, 100 pF | typical | slow_cold | fast_hot |
|---|---|---|---|
| error 100 us after vin ramps from 0 V in 20 us, en tied to vin (mV), code | 1.41, 16 | 0.76, 16 | 2.04, 16 |
| error 100 us after vin ramps to 1.45 V in 20 us and on at 1 mV/us (mV), code | 1.32, 16 | 0.78, 16 | 2.23, 16 |
| error 100 us after vin returns from 0.8 V for 20 us, clock running (mV) | 1.34 | 0.74 | 1.99 |
| error 100 us after vin returns from 1.40 V for 5 us in the search's second bit (mV) | 1.77 | 1.00 | 2.38 |

These are the rows power_on, power_on_slow, supply_sag_deep and supply_sag_search of `signoff sim signoff/ldo.toml` on nominal devices. After the slow ramp the code equals that of a start from a steady supply at every corner. In both sags ready falls and the search runs again, and ready is high again 54.5 us after a deep sag's return and 52.5 us after the other's.

MF2's pull gate q and the cancellation gate quiet are held by capacitors and weak ties to a replica level. Both are reset to it in calibration, and both are lifted back to it within about 1 us after a rise of the supply, while the cancellation unit's current exceeds four units (doc/notes/held_nodes.md). A rise of vin also drives MF2's push pair through a capacitor, so pg follows vin out of dropout (doc/notes/dropout_return.md).

| figure, sag to 1.30 V for 20 us with 1 us edges, code held, 100 pF | typical | slow_cold | fast_hot |
|---|---|---|---|
| error from 10 us after the return, 1 mA / 10 mA (%) | 0.019 / 0.085 | 0.063 / 0.367 | 0.012 / 0.009 |
| largest rise above the level before the sag, 1 mA / 10 mA (mV) | 81.8 / 143.1 | 85.3 / 202.3 | 77.0 / 131.6 |
| largest dip below it, 1 mA / 10 mA (mV) | 280 / 271 | 186 / 186 | 376 / 361 |

The figures are the supply_sag rows of `signoff run signoff/ldo.toml` with every analog block extracted. At 10 mA and slow_cold the pass device is in dropout during the sag and vout rests 47 mV low. After the return q follows n1 through its coupling capacitor and can rest up to 0.14 V above its level for tens of microseconds, which weakens MF2's pull until its tie brings it back (signoff/pending, held_q_above). With the logic on and the clock stopped after ready, a sag to 1.25 V keeps the code and ready at every corner, and vout is back within 0.33 % at worst from 10 us after the return (supply_sag_held, slow_cold, 10 mA).

## Supply rejection and noise

![supply rejection and output noise at each corner, 100 pF](psrr_noise.png)

The supply rejection at 10 mA and the output noise density at 1 mA, both with 100 pF, at each corner, from `make curves`. The rejection at 100 kHz is 31.4, 27.0 and 34.1 dB at typical, slow_cold and fast_hot, over the 26 dB of the stretch row. It had fallen to 21.2 dB when C1 was doubled, and is restored by two copies of MF2's pull device that cancel the supply term the pull puts on pg (doc/notes/psrr_tracking.md). The noise from 100 Hz to 1 MHz is 172 uVrms at fast_hot, an estimate from .noise.

## Calibration logic

trim_sar (rtl/trim_sar.sv) is synthesisable SystemVerilog. Its all-zero register state is the off state, cal high and code 10000. It runs in the regulator's supply domain and reaches the analog blocks through ctrl's kit cells.

| port | direction | function |
|---|---|---|
| clk | in | 1 MHz calibration clock |
| en | in | asynchronous reset, active low, released through two flops |
| cmp | in | comparator decision from ctrl's nand2, high when the code is too high |
| trim[4:0] | out | trim code, 10000 in the off state |
| cal | out | high in the off state and during the search |
| eq | out | high for the first clock of each bit |
| ready | out | high eight clocks after cal falls |

The logic bench runs 424 cases in Verilator and Icarus against a comparator that follows the model's rule, with no failure, and the reset test finds no unknown output. The kit's stock OpenROAD flow takes trim_sar to a routed block on sky130_fd_sc_hd (flow/config.mk, `make flow`), with the clock at 1 MHz, cmp driven by ctrl's nand2_1 and each output loaded by ctrl's buffer and inverter pair (flow/constraint.sdc). The flow bench then times the routed design with the extracted parasitics at one Liberty corner a session, with a 5 % derate. The hold slack is 0.127 ns at the fast corner and 0.255 ns at the slow one, and detailed routing leaves no DRC or antenna violation. The routed block is 58.9 by 58.9 um with 141 cells, 20 of them flip-flops (6_report.json and synth_stat.txt of `make flow`).

## Layout

Every analog block is drawn as a leaf of its own in Magic from the kit's device generators by a script in layout/, and every row of `signoff run signoff/ldo.toml` simulates the six extractions together, with ctrl's kit cells from the kit's netlists. The leaves are not yet placed together, so the nets between them carry the top level's estimated wire loads (5 fF on fb and 50 fF on vout) and the pass array's straps by hand. Each leaf passes KLayout's and Magic's design rules, matches its schematic in LVS and meets a row of its own in its configuration.

| leaf | size (um) | area (um2) | its own row, worst | configuration |
|---|---|---|---|---|
| core | 269.8 by 134.0 | 36,158 | DAC's range at the input 17.0 mV, at least 15 mV | signoff/core.toml |
| pass | 59.4 by 13.2 | 783 | pg at 13 mA 0.365 V (slow_cold, -40 C), at least 0.35 V | signoff/pass.toml |
| divider | 12.9 by 176.8 | 2,258 | fb's phase behind vout at 1 MHz 4.60 degrees (slow_cold), at most 10 | signoff/divider.toml |
| bias | 58.1 by 8.4 | 490 | ea1's tail current 1.944 to 2.033 uA, 1.8 to 2.2 uA | signoff/bias.toml |
| keeper | 112.6 by 15.0 | 1,686 | sink with no load at most 27.75 uA, at most 50 uA; sink at 100 uA at most 1.74 nA, at most 20 nA | signoff/keeper.toml |
| monitor | 68.1 by 226.3 | 15,438 | rising threshold 1.476 to 1.513 V over 16 seeds, 1.46 to 1.54 V; falling with the code held 1.150 to 1.178 V, 1.12 to 1.22 V; current at most 0.381 uA, at most 0.5 uA | signoff/monitor.toml |

![the core's layout](core_layout.png)

The core: the input pair is common-centroid (A B B A between dummies, in an ntap ring), ea1's load units and their replicas in ea2 and MF2 share one row between dummies, and the trim DAC's units stand in one row with every bit's centroid within one unit of the middle. C1 and C2 are 2 x 2 arrays of MIM units of 22 and 18 um.

![the pass device's layout](pass_layout.png)

The pass device: 108 fingers of 10 by 0.2 um in one row, the sense finger at its centre with the array's gate, source and orientation, and the pg pull-up at its left. vin and vout leave on metal2 plates along the top and bottom edges, 55.3 um wide. Reckoned by hand at the high resistance corner, the straps and diffusion contacts are 0.595 ohm at vin and 0.606 ohm at vout, nine tenths of it in the contacts; every strap and cut is under the kit's DC current limit at 13 mA and 85 C.

| pass strap sums at 13 mA | vin | vout |
|---|---|---|
| diffusion contacts | 0.526 ohm, 1624 cuts | 0.536 ohm, 1566 cuts |
| local interconnect, mcon, metal1, via1 and the metal2 plate | 0.069 ohm | 0.070 ohm |
| total | 0.595 ohm, 7.7 mV | 0.606 ohm, 7.9 mV |

![the keeper's layout](keeper_layout.png)

The keeper: the pmos diode and copy (1:8) and the nmos foot and sink (1:10) each interleaved about the middle of their row between dummies, the rows facing each other across the one line that joins the mirror's terminals, and the ik stack's ten units in one group with its own dummies.

![the bias mirror's layout](bias_layout.png)

The bias mirror: its six units in one row, the pb copy between the input diode's two units, nmos and pmos each between dummies.

<img src="divider_layout.png" alt="the divider's layout" height="450">

The divider: ten straight 0.69 by 160 um res_high_po strips, the halves interleaved A B B A A B B A between two dummies so both share the array's centroid, and C_ff past their north end on fb's riser.

## Limitations

- The model's error after trim differs from the transistors' by 2.44 mV at typical seed 6 and 2.65 mV at fast_hot seed 2, against 1.5 mV, where the search on the transistors ends one code above the model's (signoff/pending).
- The gain margin with no load and 100 pF at fast_hot is 6.25 dB at worst on the seeds of gain_margin_keeper, 0.25 dB over its 6 dB; on the seeds drawn before ctrl gained the monitor's and2 two gave 5.63 and 5.94 dB.
- The supply monitor compares 0.4 vin with vref, so it holds trim_sar in reset only while vref is above 0.4 vin. With en tied to vin, vref must be at 0.6 V before vin rises and through every sag, as in the benches; otherwise en must be held low until vref is at 0.6 V. With a vref that rises with vin, the search runs far below the rising threshold, and on a mismatch sample at fast_hot it held a code that missed the error row's 10 mV. With one that sags with vin, ready stays high through a deep sag.
- The load step keeps 37 mV of its 300 mV undershoot limit at fast_hot with 20 pF, and misses the 200 mV aimed at by the project's stretch rows, undershoot_target by 63 mV and overshoot_target by 8 mV (signoff/pending).
- The core is 269.8 um wide, over the 200 um planned, and the drawn keeper's mirror node is 0.18 pF, over the 0.13 pF aimed at (signoff/pending).
- The leaves are not yet placed together: the nets between them carry estimated wire loads, and the pass array's strap resistance is reckoned by hand.
- The kit's netlists of sky130_fd_sc_hd give no junction areas, so ctrl's cells are simulated without them.
- In signoff's configuration of the regulator, every figure is labelled 'schematic' in its tables although the decks read the six extractions, and `make shift` checks which netlist each run's decks read (doc/extraction_shift.md).
