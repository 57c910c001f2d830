# peakstep-ldo

peakstep-ldo is a capacitor-less 1.2 V low-dropout regulator on the SKY130 1.8 V devices. It supplies the readout logic of an image sensor, which has 20 to 100 pF of its own, draws 100 uA idle and 10 mA in bursts, and shares a 1.65 to 1.95 V supply with the pixel array over -40 to 85 C. The regulator trims the offset of its error amplifier at start-up with a 5-bit successive-approximation search and then holds the code.

A two-stage error amplifier drives a PMOS pass device, so the loop has three gain stages. Two Miller capacitors nest around them (C1 from vout to the first-stage output n1, C2 from vout to the pass gate pg), and a class-AB feedforward stage, MF2, drives pg from n1 in parallel with the class-A second stage. Neither current of MF2 is limited by its bias, which gives the load-step response its slew. A keeper compares a sense finger of the pass device with a reference and, below a threshold near 50 uA, sinks from vout what holds the pass current up, so that the loop is stable with no load.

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

## Results

Every figure below comes from `signoff run signoff/ldo.toml` on this tree unless its netlist column names another run. In that column, extracted leaves means every analog block drawn and extracted from its layout (the core with the error amplifier, compensation capacitors, MF2, trim DAC and switches, the pass device with its sense finger, the divider, the bias mirror and the keeper), with ctrl's kit cells from the kit's netlists, the pass array's straps by hand and the top level's estimated wire loads between the blocks; each leaf's own row comes from its own configuration. Worst means the worst over the corners typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.65 V, -40 C, high res and cap) and fast_hot (ff, 1.95 V, 85 C, low res and cap), over the load points and mismatch seeds that each row names. doc/extraction_shift.md sets each row's schematic figure beside its extracted one (`make shift`).

| figure | limit | worst | where | netlist |
|---|---|---|---|---|
| error after trim, nominal devices | 10 mV | 2.40 mV | fast_hot | extracted leaves |
| error after trim, ten seeds at typical | 10 mV | 2.81 mV | typical sample 4 | extracted leaves |
| error after trim, three seeds at each other corner | 10 mV | 2.86 mV | fast_hot sample 3 | extracted leaves |
| error with the code held across -40 and 85 C, ten seeds at typical | 10 mV | 4.81 mV | typical sample 7 | extracted leaves |
| error with the code held across -40 and 85 C, three seeds at each other corner | 10 mV | 3.21 mV | fast_hot sample 2 | extracted leaves |
| enable to trimmed output within 1 % | 100 us | 46.4 us | slow_cold | extracted leaves |
| phase margin, 100 uA to 10 mA, 20 and 100 pF | 45 deg | 64.2 deg | slow_cold, 10 mA, 100 pF | extracted leaves |
| phase margin with no load and at 10, 30 and 70 uA, 20 and 100 pF | 45 deg | 61.1 deg | slow_cold, no load, 100 pF | extracted leaves |
| phase margin with no load and at the keeper's threshold of 52 uA, three seeds at each corner | 45 deg | 56.8 deg | slow_cold, no load, 100 pF, sample 2 | extracted leaves |
| gain margin, 100 uA to 10 mA, 20 and 100 pF | 6 dB | 11.9 dB | fast_hot, 100 uA, 100 pF | extracted leaves |
| gain margin with no load and at 10, 30 and 70 uA, 20 and 100 pF | 6 dB | 6.48 dB | fast_hot, no load, 100 pF | extracted leaves |
| gain margin with no load and at 52 uA, three seeds at each corner | 6 dB | 6.25 dB | fast_hot, 52 uA, 100 pF, sample 3 | extracted leaves |
| ring of a 10 uA load step from no load and from 10 uA, 20 and 100 pF: each extremum against the last of its sign | 0.25 | 0.20 | fast_hot, no load, 100 pF | extracted leaves |
| settling within 1 % after a 500 ns step to no load from 5 mA and from 300 uA, 20 and 100 pF | 5 us | 4.18 us | slow_cold, 5 mA, 100 pF | extracted leaves |
| peak-to-peak of vout over the last 20 us of 40 after that step | 2.4 mV | 0.078 mV | slow_cold, 5 mA, 20 pF | extracted leaves |
| supply current with no load, 100 pF | 60 uA | 40.3 uA | fast_hot | extracted leaves |
| error 100 us after vin ramps from 0 V in 20 us with en tied to vin, 1 mA, 100 pF; ready high then | 12 mV | 2.04 mV | fast_hot | extracted leaves |
| error 100 us after vin ramps from 0 V to 1.45 V in 20 us and on at 1 mV/us, en tied to vin; ready high then | 10 mV | 2.23 mV | fast_hot | extracted leaves |
| code after that slow ramp against the same seed's start-up from a steady supply | 1 LSB | 0 LSB | every corner | extracted leaves |
| error after the slow ramp, seeds 1 to 7 at typical and slow_cold | 10 mV | 2.30 mV | typical sample 4 | extracted leaves |
| code after the slow ramp against a steady supply, seeds 1 to 7 at typical and slow_cold | 1 LSB | 0 LSB | every seed | extracted leaves |
| error from 10 us after vin returns from 20 us at 1.30 V, code held, 1 and 10 mA, 100 pF | 1 % | 0.37 % | slow_cold, 10 mA | extracted leaves |
| rise of vout above its level before that sag | 300 mV | 202 mV | slow_cold, 10 mA | extracted leaves |
| error from 10 us after vin returns from 20 us at 1.25 V, 30 mV over the monitor's falling threshold's upper limit, logic on and clock stopped, 1 and 10 mA; code kept and ready high throughout | 1 % | 0.33 % | slow_cold, 10 mA | extracted leaves |
| error 100 us after vin returns from 20 us at 0.8 V, clock running; ready fell and the search ran again | 12 mV | 1.99 mV | fast_hot | extracted leaves |
| error 100 us after vin returns from 5 us at 1.40 V during the search's second bit; the search restarted | 12 mV | 2.38 mV | fast_hot | extracted leaves |
| undershoot, both edges | 300 mV | 263 mV | fast_hot, 20 pF | extracted leaves |
| overshoot, both edges | 300 mV | 208 mV | fast_hot, 20 pF | extracted leaves |
| undershoot, three seeds at slow_cold and fast_hot | 300 mV | 269 mV | fast_hot, 100 pF, sample 2 | extracted leaves |
| overshoot, three seeds at slow_cold and fast_hot | 300 mV | 214 mV | fast_hot, 20 pF, sample 2 | extracted leaves |
| recovery after the heavy edge | 5 us | 1.72 us | slow_cold, 20 pF | extracted leaves |
| recovery after the light edge | 5 us | 1.92 us | fast_hot, 100 pF | extracted leaves |
| shift of vout from 1.8 to 1.65 V at 10 mA, with the pass array's straps | 1 % | 0.0176 % | slow_cold, -40 C | extracted leaves |
| quiescent current at 100 uA, clock stopped | 30 uA | 10.47 uA | typical | extracted leaves |
| model against transistors, trim code, 16 seeds | 1 LSB | 1 LSB | typical sample 6, fast_hot sample 2 | model, extracted leaves |
| model against transistors, error after trim, 16 seeds (missed, in signoff/pending) | 1.5 mV | 2.65 mV | fast_hot sample 2 | model, extracted leaves |
| logic bench failures, Verilator and Icarus | 0 | 0 |  | RTL |
| outputs unknown after reset, Icarus | 0 | 0 |  | RTL |
| worst setup slack, slow and fast Liberty, 5 % derate | 0 ns | 996.134 ns | slow | routed trim_sar |
| worst hold slack, slow and fast Liberty, 5 % derate | 0 ns | 0.127 ns | fast | routed trim_sar |
| violations after detailed routing, antenna violations | 0 | 0 |  | routed trim_sar |
| trim DAC's range at the input, either side | 15 mV | 17.0 mV | slow_cold | extracted core alone, `signoff run signoff/core.toml` |
| pass gate at 13 mA through the straps, ss, 1.65 V, -40 and 85 C | 0.35 V | 0.365 V | slow_cold, -40 C | extracted pass leaf alone, `signoff run signoff/pass.toml` |
| fb's phase behind vout at 1 MHz, with C_ff | 10 deg | 4.60 deg | slow_cold | extracted divider alone, `signoff run signoff/divider.toml` |
| ea1's tail current from the bias mirror | 1.8 to 2.2 uA | 1.944 uA | slow_cold | extracted bias alone, `signoff run signoff/bias.toml` |
| keeper's sink with no load | 50 uA | 27.75 uA | fast_hot | extracted keeper alone, `signoff run signoff/keeper.toml` |
| keeper's sink with the pass device at 100 uA | 20 nA | 1.74 nA | fast_hot | extracted keeper alone, `signoff run signoff/keeper.toml` |
| supply monitor's rising threshold, 16 seeds | 1.46 to 1.54 V | 1.476 to 1.513 V | fast_hot to typical | extracted monitor alone, `signoff run signoff/monitor.toml` |
| supply monitor's fall under its rising threshold while the search runs, 16 seeds | 28 to 42 mV | 33.3 to 37.9 mV | slow_cold, fast_hot | extracted monitor alone, `signoff run signoff/monitor.toml` |
| supply monitor's falling threshold with the code held, 16 seeds | 1.12 to 1.22 V | 1.150 to 1.178 V | fast_hot, typical | extracted monitor alone, `signoff run signoff/monitor.toml` |
| supply monitor's output under its rising threshold on a ramp from 0 V, 16 seeds | 0.1 V | 0.063 V | slow_cold | extracted monitor alone, `signoff run signoff/monitor.toml` |
| supply monitor's current, 16 seeds | 0.5 uA | 0.381 uA | fast_hot | extracted monitor alone, `signoff run signoff/monitor.toml` |
| error before trim (code 10000), 200 seeds a corner, `make spread` |  | 18.6 mV | fast_hot | model on block runs, core alone extracted |
| error after trim, 200 seeds a corner, `make spread` | 10 mV | 6.04 mV | fast_hot | model on block runs, core alone extracted |
| supply rejection at 100 kHz, 10 mA (stretch) | 26 dB | 26.08 dB | slow_cold, 100 pF | extracted leaves |
| output noise, 100 Hz to 1 MHz, estimate from .noise (stretch) | 300 uVrms | 163 uVrms | fast_hot | extracted leaves |
| undershoot, both edges (stretch, missed) | 200 mV | 263 mV | fast_hot, 20 pF | extracted leaves |
| overshoot, both edges (stretch, missed) | 200 mV | 208 mV | fast_hot, 20 pF | extracted leaves |

The rows with no load, at the keeper's threshold, on the step's seeds and at 200 mV, the gain margin, the ring and the step to no load, the supply current with no load, the power-on from a fast and a slow supply ramp, the supply sags and the rows of the leaves alone are the project's own, below the specified minimum load or beyond the specified rows. A keeper holds the pass current up at light load, so the loop keeps 45 degrees from no load at every corner with 20 and 100 pF (`make light-load`, extracted leaves), and the regulator has no minimum load. A resistor in series with C2 puts a zero under the non-dominant pair, so the loop is damped at light load as well as stable by its phase margin: the gain margin, the ring of a 10 uA step and the settling after a step to no load have rows beside the phase margin (doc/notes/light_load_damping.md). The gain margin with no load and 100 pF at fast_hot is 6.25 dB at worst on the seeds as now drawn, and was 5.63 and 5.94 dB on two seeds of the earlier draw, before ctrl's and2 moved every seed's mismatch (doc/notes/power_on_reset.md), so its margin is thin. A supply monitor holds the logic in reset until vin passes 1.50 V, so that en may be tied to vin, provided vref is at 0.6 V before vin rises and through every sag (the datasheet's Limitations): the search then runs on a supply that serves it, a sag which the regulator rides through keeps the code, and a deeper sag or one during the search makes the regulator trim again (doc/notes/monitor.md, doc/notes/power_on_reset.md). The blocks at the crossings of the ranges are in doc/crossings.md and the loop's mismatch in doc/mismatch.md, both on the schematic.

The model's rows compare its prediction with the same seed's start-up with every leaf extracted, and the spread's figures come from doc/spread.csv (`make spread`, outside CI, last run with the core alone drawn); doc/design.md describes both. The slacks and violations come from the kit's stock OpenROAD flow on sky130_fd_sc_hd, run by the flow bench, with the slow Liberty at ss, -40 C, 1.60 V and the fast one at ff, -40 C, 1.95 V. What is not met stands in signoff/pending, and CI prints that list.

The datasheet, doc/datasheet.md, describes the regulator as built: pins, operating conditions, modes, every row with its run, the trim before and after, the loop, the load step, the supply rejection and noise, the logic and the layout, with their curves.

Every analog block is drawn as its own leaf by a script in layout/ (`make layout`; the pictures by `make layout-png`, layout/png.py), and signed on its own:

| leaf | size (um) | area (um2) | picture |
|---|---|---|---|
| core | 269.8 by 134.0 | 36,158 | doc/core_layout.png |
| pass | 59.4 by 13.2 | 783 | doc/pass_layout.png |
| divider | 12.9 by 176.8 | 2,258 | doc/divider_layout.png |
| bias | 58.1 by 8.4 | 490 | doc/bias_layout.png |
| keeper | 112.6 by 15.0 | 1,686 | doc/keeper_layout.png |
| monitor | 68.1 by 226.3 | 15,438 | doc/monitor_layout.png |

The areas are LEAF.area_um2 of `signoff run signoff/LEAF.toml`. The pass array's straps and diffusion contacts, reckoned by hand at the kit's high resistance corner, are 0.595 ohm at vin (0.526 ohm of it in 1624 diffusion contacts) and 0.606 ohm at vout (0.536 ohm in 1566), 7.7 and 7.9 mV at 13 mA; every bench of the regulator carries them as 0.6 and 0.61 ohm (doc/notes/pass_layout.md).

![the core's layout](doc/core_layout.png)

![the pass device's layout](doc/pass_layout.png)

![the keeper's layout](doc/keeper_layout.png)

![the bias mirror's layout](doc/bias_layout.png)

<img src="doc/divider_layout.png" alt="the divider's layout" height="450"> <img src="doc/monitor_layout.png" alt="the supply monitor's layout" height="450">

![start-up at typical](doc/startup.png)

The start-up plot is made by `make startup` (peakstep/plot.py, from the typical run of the start-up bench) and copied to doc/startup.png.

## Pins

| pin | function | wiring limit |
|---|---|---|
| vin | supply, 1.65 to 1.95 V, shared with the pixel array; 10.47 uA less load at 100 uA and typical, and at most 40.3 uA in all with no load (fast_hot; 29.2 uA at slow_cold, 34.7 uA at typical) | under 0.3 ohm from the supply to the pass array's vin plate |
| vss | ground | carries only the idle current |
| vout | 1.2 V to the readout logic, 20 to 100 pF of its own, from no load to 10 mA; the lowest load that keeps 45 degrees is 0 uA at every corner | under 0.5 ohm from the pin to the load |
| vref | 0.6 V reference; with en tied to vin it must be at 0.6 V before vin rises and through every sag (the datasheet's Limitations) | the benches drive it through 10 kohm |
| ibias | 1 uA bias current into the regulator | |
| cal, eq, trim[4:0] | calibration controls from trim_sar, through ctrl's kit cells | |
| cmp | comparator decision to trim_sar | |
| clk, en, ready | trim_sar's 1 MHz clock, which must run while ready is low; the enable, which may be tied to vin, since the supply monitor holds trim_sar in reset until vin passes 1.50 V, provided vref is at 0.6 V before vin rises and through every sag (the datasheet's Limitations); and the sign that the loop is closed | |

The supply currents are the quiescent row and the loop bench's supply_no_load row of `signoff run signoff/ldo.toml`, and the lowest load is from `make light-load`, with every leaf extracted. The pass array's drawn straps and diffusion contacts, 0.595 ohm at vin and 0.606 ohm at vout by hand (doc/notes/pass_layout.md), are in series with it in the regulator's benches and in its own, and take 9 mV of the pass gate's 24 mV margin over its 0.35 V floor at 13 mA, ss, -40 C and 1.65 V (pass_gate_13m, `signoff run signoff/pass.toml`, 0.365 V). The vin limit keeps 11 mV of that margin; 1.11 ohm would bring pg to its floor. The vout limit holds the drop to the load under 0.5 mV at the 1 mA where the error after trim is judged, since the divider senses at the pin (doc/notes/pass.md).

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the design machines, and needs it. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Commands

On a fresh machine of the project's kind:

| command | what it does |
|---|---|
| `make layout` | draws every analog leaf (core, pass, divider, bias, keeper, monitor) in Magic from its script in layout/ into build/layout/LEAF.gds and prints its size |
| `make layout-png` | draws doc/LEAF_layout.png of each leaf from its GDS with KLayout's Python ($PYTHON_EXE) |
| `make shift` | runs the sign-off benches on the schematics and with every drawn leaf extracted, and writes doc/extraction_shift.md with the wiring of the loop's nodes |
| `make startup` | builds the logic, runs the whole regulator at typical with its logic in ngspice, prints ready time, code and error, and draws build/startup.png |
| `make test` | builds the logic and runs the tests (pytest) |
| `make light-load` | sweeps the loop from no load to 100 uA at each corner with every leaf extracted, with a 2 uA grid from 0.4 to 1.5 times the keeper's threshold, prints the lowest load that keeps 45 degrees, and lists the phase and gain margin at every point on the nominal devices and on the three seeds of the keeper rows |
| `make supply-floor` | runs the search on a steady supply from 1.0 to 1.6 V with the supply monitor bypassed, on nominal devices and on seeds 1 to 7, and writes doc/supply_floor.md |
| `make crossings` | runs each block's bench at the crossings of the ranges and writes doc/crossings.md |
| `make loop-mc` | runs the loop (no load, the keeper's threshold, 70 and 100 uA) and the quiescent current on 16 mismatch seeds at each corner and writes doc/mismatch.md |
| `make spread` | runs the model's block runs on 200 seeds at each corner on the extracted leaves, eight at a time, and writes doc/spread.csv and doc/spread.png |
| `make curves` | runs the step, step-to-no-load, loop, psrr and noise benches with every leaf extracted at the corners that the datasheet shows and draws doc/step.png, doc/loop.png and doc/psrr_noise.png |
| `make flow` | takes trim_sar through the stock OpenROAD flow on sky130hd into build/flow and prints its slacks and violations |
| `signoff sim signoff/ldo.toml logic` | runs the logic bench and the reset test in Verilator and Icarus and prints their failures and unknown outputs |
| `make branches`, `make operating` | print every branch current and the loop's gm values at each corner, on the schematic only |
| `bash .ci/run` | what CI runs: installs what it uses, builds the logic and the layout, runs `make test` and `signoff run` on each configuration in signoff/ (the flow among them), and prints signoff/pending |

The tools are ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, Magic with the kit's device generators, KLayout and its Python for the layout picture, the stock OpenROAD flow under FLOW_HOME with Yosys, OpenROAD and KLayout, GNU make and g++, Python 3 with pytest and matplotlib, the SKY130 PDK under PDK_ROOT and `signoff`.

## Files

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, ldo.spice at the top; core.spice is the schematic of the drawn core |
| layout/ | the Magic script of each drawn leaf (core.tcl, pass.tcl, divider.tcl, bias.tcl, keeper.tcl), the drawing primitives they share (draw.tcl), and png.py, their pictures |
| rtl/ | trim_sar.sv and its d_cosim wrapper |
| flow/ | the stock OpenROAD flow's design configuration for trim_sar (config.mk), its constraints (constraint.sdc), and the OpenROAD scripts that time the routed design and check its antennas |
| benches/ | the sign-off decks (dac_range.sp for the core alone), the rows of the other drawn leaves alone (benches/leaves/), the whole-circuit stimulus (whole_circuit.inc, with steady_supply.inc for a supply held at its value) and d_cosim includes, the block benches, the logic bench and reset test (benches/logic/), and benches/schematic.toml for the runs on the schematic only |
| peakstep/ | the trim model (model.py), its block runs (blockruns.py) and spread (spread.py), the logic bench's script (logic.py), measurement scripts of the other benches, the flow bench (flow.py), the Butterworth sizing script, the start-up plot, the datasheet's curves (curves.py) and the generators of doc/crossings.md, doc/mismatch.md and doc/extraction_shift.md |
| signoff/ | ldo.toml, one configuration for each drawn leaf alone (core.toml, pass.toml, divider.toml, bias.toml, keeper.toml), the copy of the locked limits, and the pending list |
| doc/ | the datasheet, design notes, the review table, the crossings, mismatch, extraction and spread records, the leaves' pictures, and notes on design failures |
| tests/ | tests of the model and the measurement scripts, the logic smoke test and the logic bench's tests, with their cases, and the planted faults |
