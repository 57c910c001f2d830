# Design notes

## Loop sizing

The compensation follows the third-order Butterworth placement of nested Miller compensation from "Low-Power, High-Transient Response Capacitors-Less Low-Dropout Regulator" (Li, Ma and Teng), Section 2, equation 4. MF2 and ea2 drive the same node, so the second stage enters as gm2e = gm2 + gmf2. The equations are evaluated at 100 uA and 100 pF at slow_cold by `python3 -m peakstep.butterworth`:

    GBW = (gm3 - gm2e) / (4 CL)
    C2  = gm2e gm3 / (2 GBW (gm3 - gm2e))
    C1  = beta gm1 / GBW,  beta = 0.5

The transconductances come from the operating bench (benches/operating.sp, an operating-point print at the end of a 20 us transient, code forced to 10000), run on the schematic by `make operating` at 100 uA and, for the light end, with no load (`signoff sim benches/schematic.toml operating --corner typical,slow_cold,fast_hot --schematic --samples 0 --at iload=0,100u`). gm1 is the A side of the input pair, gm2 the class-A stage, and gmf2 counts both MF2 paths through their 1:2 output mirrors, with the pull path's four units at full gm, although the coupling capacitor passes only part of n1 to their gates (about 0.95 with the one unit of before; the share with four was not run). With no load the keeper is on, and its sink adds K times the sense finger's gm to the pass device's, with K of 100, 85 and 110 at typical, slow_cold and fast_hot (the note Light-load keeper). The simulated crossover, phase margin and gain margin are from the loop bench (Tian's method at fb) at 100 pF, `signoff sim signoff/ldo.toml loop --samples 0 --at iload=0,100u --at cload=100p`, with `--schematic` for the schematic's columns and without it on the extracted core.

| quantity | typical | slow_cold | fast_hot |
|---|---|---|---|
| gm1 (uS) | 18.2 | 19.7 | 17.4 |
| gm2 at 100 uA (uS) | 5.42 | 4.81 | 5.77 |
| gmf2 at 100 uA (uS) | 21.1 | 19.7 | 22.7 |
| gm3 at 100 uA (mS) | 1.59 | 2.02 | 1.38 |
| GBW of the placement at 100 uA, (gm3 - gm2e) / 4 CL (kHz) | 620 | 795 | 538 |
| C1 and C2 of the placement at 100 uA (pF) | 2.33, 3.47 | 1.97, 2.48 | 2.57, 4.31 |
| pass gm with no load, sense finger's gm (mS, uS) | 0.384, 3.81 | 0.387, 4.61 | 0.414, 3.50 |
| gm3 with no load, pass and keeper (mS) | 0.765 | 0.779 | 0.798 |
| GBW of the placement with no load (kHz) | 294 | 300 | 306 |
| C1 and C2 of the placement with no load (pF) | 4.92, 7.68 | 5.22, 6.95 | 4.52, 7.89 |
| GBW with the drawn C1, beta gm1 / C1 (kHz) | 368 | 398 | 352 |
| crossover at 100 uA, schematic / extracted (kHz) | 365 / 349 | 344 / 329 | 402 / 384 |
| phase margin at 100 uA, schematic / extracted (deg) | 74.0 / 68.0 | 72.9 / 66.8 | 74.9 / 68.6 |
| crossover with no load, schematic / extracted (kHz) | 388 / 378 | 369 / 361 | 423 / 411 |
| phase margin with no load, schematic / extracted (deg) | 72.4 / 65.5 | 70.8 / 63.6 | 73.7 / 66.6 |
| gain margin with no load, schematic / extracted (dB) | 5.9 / 4.5 | 7.1 / 5.3 | 5.1 / 3.9 |

The placement is printed by `python3 -m peakstep.butterworth` with the gm values of the table, for instance `--gm1 19.674e-6 --gm2 4.809e-6 --gmf2 19.683e-6 --gm3 2.0226e-3 --cload 100e-12` at slow_cold and 100 uA. C1 is drawn at 3.93 pF, twice the slow_cold placement at 100 uA and near the placement at fast_hot and 60 uA without the keeper, because the output pole fell under the crossover below 100 uA with the slow_cold value (doc/notes/light_load_margin.md). With the keeper the loop runs from no load, where the placement asks for about 4.5 to 5.2 pF of C1. C1 of 3.41 pF fits the keeper's window but leaves 1.6 dB of gain margin with no load, so C1 stays (doc/notes/c1_gain_margin.md). C2 is drawn at 3.26 pF with a kit poly resistor of 15.2 kohm in series on its pg side. pg's own capacitance divides what C2 returns to the pass gate, so above pg's pole the output stage acts as gm3 C2 / (C2 + Cpg); with Cpg of 1.0 pF the placement at slow_cold and 100 uA asks for 3.27 pF (`python3 -m peakstep.butterworth ... --cpg 1.0p --rz 15.2k --c2 3.26p`, which also prints the zero, 3.3 MHz there and 3.5 MHz with no load). With no load the placement asks for 7.9 to 8.9 pF, which the supply rejection forbids, since each further 0.33 pF of C2 costs about 1.2 dB at 100 kHz; the resistor's zero damps the output pair there instead. More resistance than about 15 kohm lets the pass device ring against pg's capacitance near 4 MHz with 20 pF. doc/notes/light_load_damping.md has the attempts and their figures, and doc/notes/c1_gain_margin.md the earlier sweep of C2 without the resistor. Both capacitors are arrays of four MIM units, because the kit's generator stops at 30 um a side, and both exceed the capacitance of their nodes: pg carries 1.0 to 1.5 pF of gate capacitance (doc/notes/pass.md), and n1 an estimated 0.3 pF, most of it the 200 fF coupling capacitor of MF2.

The supply rejection at 100 kHz follows the loop gain there and the part of vin that pg follows without help from the loop. With C1 doubled it fell from 27.1 dB to 20.9 dB at slow_cold and 100 pF on the schematic; MF2's pull device, whose gate follows n1 and not vin, was the main entry of the ripple, and two copies of it, whose gate is held to vss by a capacitor above the tie's corner, now cancel it (doc/notes/psrr_tracking.md). The psrr row gave 27.0 dB at slow_cold with every leaf extracted and C2 at 2.64 pF, and gives 26.1 dB with C2 at 3.26 pF and its resistor (27.2 dB with the core alone drawn; the Results table of the README names the run).

## Load range

Below 100 uA the output pole gm3/CL keeps falling with the pass current while the crossover stays, and on the pass device alone the loop kept 45 degrees only down to 30 uA with 100 pF at fast_hot on the extracted core, with -87 degrees with no load. The keeper (cells/keeper.spice, the sense finger in cells/pass.spice) holds the pass current up below its threshold T: a finger of the pass array samples the pass current into sense, a reference of 0.46 to 0.48 uA from nb takes it, and K times the shortfall, K near 100, is sunk from vout, so that with no load the pass device carries about half of T. Above T the sense node rises to vin, the finger carries just the reference, and the keeper costs that reference alone at 100 uA, at 1 mA where the trim is judged, and at 10 mA. The note Light-load keeper has its sizes and block figures.

T is 40.7, 51.5 and 64.0 uA at slow_cold, typical and fast_hot, and three deviations over 16 seeds span 28.0 to 79.7 uA (the keeper block bench on the schematic over 16 seeds at each corner, from a scratch copy of benches/schematic.toml whose keeper rows carry samples = 16 (`signoff sim COPY keeper --corner typical,slow_cold,fast_hot --samples 16 --schematic`; no make target runs it)). On those 48 seeds the keeper adds up to 0.544 uA at 100 uA and at 10 mA (fast_hot sample 15), over the 0.5 uA aimed at on 13 of them, and the mirror node reaches 0.131 pF (fast_hot sample 6) against about 0.13 pF; both stand in signoff/pending as keeper_seeds. Its window: above the bare loop's minimum load at C1 of 3.93 pF, 20 to 30 uA with 100 pF on the extracted core, and under the 100 uA of the quiescent row. The sign-off rows phase_margin_keeper (no load and 52 uA, three seeds at every corner) and phase_margin_light (0, 10, 30 and 70 uA at every corner) hold 45 degrees with 20 and 100 pF.

`make light-load` sweeps the loop bench at each corner and both load capacitances over 0, 1, 2, 5, 10, 15, 20, 25, 30, 40, 50, 70 and 100 uA and a 2 uA grid from 0.4 T to 1.5 T of the nominal 52 uA, and prints the lowest load from which every heavier load of the sweep keeps 45 degrees. It also lists the phase and gain margin at every point on the nominal devices and on the three seeds of the keeper rows. With every analog block extracted and the zero in C2's branch it gives 0 uA at every corner and load capacitance, with 61.1 degrees at worst on the nominal devices and 58.7 degrees on the seeds (both slow_cold, 100 pF, no load), and a gain margin of at least 6.48 dB on the nominal devices (fast_hot, 100 pF, no load). On the seeds the gain margin stays under 6 dB only at fast_hot with 100 pF, on sample 2 from no load to 2 uA (5.63 dB at no load) and on sample 3 with no load (5.94 dB), listed in signoff/pending. Before the zero the sweep gave 63.2 and 60.6 degrees and 2.4 dB at worst (fast_hot, 48 uA, on a seed). The regulator has no minimum load.

| corner | lowest load keeping 45 degrees, 20 pF | 100 pF | supply current with no load |
|---|---|---|---|
| typical | 0 uA | 0 uA | 34.0 uA |
| slow_cold | 0 uA | 0 uA | 28.5 uA |
| fast_hot | 0 uA | 0 uA | 39.4 uA |

The supply current with no load is the project's row supply_no_load (at most 60 uA, the loop bench's supply at no load and 100 pF). The rows gain_margin, gain_margin_light and gain_margin_keeper hold the gain margin at 6 dB wherever a phase-margin row stands. With every analog block extracted (`signoff sim signoff/ldo.toml loop`), the gain margin with 100 pF is 6.48 dB with no load at fast_hot on the nominal devices, 11.9 dB or more from 100 uA up, and 5.63 and 5.94 dB with no load at fast_hot on two of the three seeds of gain_margin_keeper, which stand in signoff/pending. Before the resistor it had been 3.07 dB nominal and 2.38 dB on a seed (doc/notes/light_load_damping.md).

## Blocks

| cell | function | idle current, typical (uA) |
|---|---|---|
| bias | mirrors the 1 uA bench current into pb and nb | 2.00 with the bench current |
| ea1 | pfet_01v8_lvt pair, 2 uA tail, mirror of four nfet_01v8_lvt units a side, eq switch n1 to ta | 1.99 |
| ea2 | class A, a load unit at n1 into a 1:1 lvt mirror, a 0.25 uA sink at g2 | 0.65 |
| mf2 | push through a load unit at n1 and a 1:2 mirror, pull through four capacitively coupled PMOS units and a 1:2 NMOS mirror; two copies of the pull units, whose gate rests at the pull's level and is held to vss by a 10 um MIM capacitor, cancel its supply term at pg; a comparator on quiet that lifts quiet and q back to their level after a rise of the supply, and a capacitor and rectified mirror that drive the push pair on a rise of vin | 1.64, and 0.58 for the cancellation; the lift's comparator and the rise boost are not probed by the branches bench |
| trimdac | 31 unit sinks of 12.1 nA in binary groups, steered to ta or n1, plus the half unit during calibration | 0.33 |
| ccomp | C1 and C2, cap_mim_m3_1 | |
| tgate | transmission gate, 1 um devices | |
| pass | pfet_01v8, 1080 um by 0.2 um, a 10 um sense finger on the same gate and source, and the pg pull-up | |
| keeper | the sense current against 0.9 of an nb unit; K times the shortfall, K near 100, sunk from vout below the threshold | 0.47, its reference |
| divider | res_high_po, two halves of four 0.69 by 160 um segments, two dummies, C_ff of about 40 fF | 2 |
| ctrl | kit buffers and inverters for the control lines, nand2 gate from g2 to cmp | leakage |

The idle currents are the branch currents printed by the branches bench (`make branches`, the quiescent bench with probes on the core's devices, schematic only) at typical, 100 uA load, with the calibration clock stopped after ready. The total supply current less load is 9.62 uA there, against the limit of 30 uA, and the quiescent row gave 9.59 uA with every leaf extracted before the lift of MF2's held nodes and the supply-rise boost, and gives 10.06 uA with them (`signoff run signoff/ldo.toml`); the keeper's reference and the cancellation added 1.1 uA to the 8.45 uA before them. The branches bench was not rerun after the lift and the boost. In calibration MF2's push replica is cut by a foot switch, because n1 sits at a rail there (doc/notes/mf2_calibration_replica.md).

ea1 has no separate tb port, because with a plain mirror the n1-side load node is n1 itself, and the DAC's tb port is joined to n1 in core. mf2 takes ta for the lower plate of its coupling capacitor during calibration and needs no pb.

The n1-side devices of ea2 and MF2 are units of ea1's load, so at the balanced n1 each carries 0.25 uA and neither stage pushes the other off its bias. The pull path of MF2 is class AB for transients and class A below a few kHz, because its gate rests at a replica level through a weak-inversion tie (doc/notes/mf2_follower_headroom.md, doc/notes/mf2_pseudo_resistor.md).

## Supply ramps and sags

MF2's pull gate q and its cancellation gate quiet are held by 200 fF and ties of about 210 MOhm to the replica level qr, which conduct exponentially from above and give at most about 0.15 nA from below. quiet is reset to qr in calibration, as q is, so a power-on from a supply ramp with en tied to vin no longer leaves pg at vin. After a rise of the supply both are lifted from below by a shared 0.125 uA while the current of a copy of one cancellation unit exceeds four units of 62 nA; quiet follows the supply and not the loop, so a load step does not start the lift. On a rise of vin, a capacitor into a rectified mirror also drives MF2's push pair, so that pg follows vin out of dropout. The nodes checked, how each returns to its level and the attempts are in doc/notes/held_nodes.md and doc/notes/dropout_return.md.

A supply monitor holds trim_sar in reset through ctrl's and2 until vin passes 1.50 V, and falls 35 mV under that while the search runs or below 1.17 V once the code is held (doc/notes/power_on_reset.md). Its rising threshold stands 76 mV above the lowest supply from which every run of `make supply-floor` finds its code. The rows power_on_slow (vin to 1.45 V in 20 us and on at 1 mV/us, nominal devices at every corner and seeds 1 to 7 at typical and slow_cold), supply_sag_held (1.25 V, logic on and clock stopped), supply_sag_deep (0.8 V, clock running) and supply_sag_search (1.40 V during the search's second bit) run the whole circuit with its logic and the monitor, and the monitor's own rows run 16 seeds at every corner in signoff/monitor.toml.

The rows power_on (vin from 0 V in 20 us, en tied to vin, the whole circuit with its logic) and supply_sag with supply_sag_overshoot (vin to 1.30 V for 20 us with 1 us edges, code forced, 1 and 10 mA) run at every corner with every leaf extracted. `signoff run signoff/ldo.toml` gives 1.45 mV at worst 100 us after the ramp, and after the sag 0.37 % at worst from 10 us after the return and 202 mV of overshoot, both at slow_cold and 10 mA (1.71 mV, 0.32 % and 213 mV before the zero in C2's branch). Before the change vout stayed at 0 V after the ramp, the sag left vout 1.18 % low at slow_cold and 10 mA, and the return overshot by 251 mV there.

## Calibration

At enable the logic is in its off state, cal high and code 10000. The pass gate is pulled to vin, both amplifier inputs sit at vref, C1 is open and MF2 is held off, so ea2 runs as a comparator into the nand2 of ctrl. trim_sar waits two clocks for en to pass its synchronizer, searches MSB first, eight clocks a bit with eq for the first, keeps a trial bit when cmp is low, then closes the loop and raises ready eight clocks later. With the 1 MHz clock the loop closes about 42 us after enable, and vout is within 1 % of its final value 45.9 to 46.4 us after enable at the three corners (the startup row of `signoff run signoff/ldo.toml`).

One output LSB is about 2.7 mV at typical (two units of 12.1 nA over gm1 of 18.2 uS, doubled by the divider). The range is +-16.9 mV at the input at slow_cold, from 332.6 nA of the trimdac block bench at 1.65 V over gm1 of 19.7 uS (doc/crossings.md, doc/notes/trimdac.md). The search rounds because of the half unit, and the errors after trim in the results table include the residual, the comparator's trip offset and the shift from calibration to regulation. The divider's mismatch is not trimmed.

A code found at -40 C is worth more at the input at 85 C, because the DAC's step is a current and gm1 falls with temperature. The pair runs in moderate inversion, so gm1 falls by 15 % from -40 to 85 C at typical (operating bench at 20.2 and 17.3 uS), not by the 35 % of weak inversion. The drift bench (peakstep/drift.py) calibrates at one end of the range, holds the code at the other, and reports the larger error of the two directions. It is a row of the project's own configuration on the ten typical seeds (trim_drift) and on three seeds at slow_cold and fast_hot (trim_drift_corners), where each run takes the corner's process and supply and only the temperature changes. `signoff run signoff/ldo.toml` gives 4.73 mV at worst at typical and 4.17 mV at the other corners, on the schematic.

The comparator bench (benches/blocks/comparator.sp, in `make crossings`, schematic) finds a systematic trip offset of -0.25 to -0.52 mV at the input over the crossings, from ea2's replica, whose drain sits near 1 V while ea1's load units sit at 0.4 to 0.6 V. It enters the error after trim with the shift from calibration to regulation, within the 1 mV budgeted for both.

## Model

peakstep/model.py predicts a seed's trim code and its error before and after trim from five quantities, all referred to the amplifier's input. The block runs of peakstep/blockruns.py measure them on the whole regulator with the logic replaced by held levels, on the extracted core:

| quantity | block run |
|---|---|
| trip point T0, inp - vref at which cmp falls, code 00000 | calibrate: cal high, eq low, inp driven to vref + vtrip by a source beside the input switch, vtrip swept |
| bit weights w0 to w4, the trip point's rise with each bit alone | calibrate, codes 00001 to 10000 |
| pre-trim offset, fb - vref at code 10000 | regulate: cal low, 1 mA, operating point |
| divider ratio, fb / vout | regulate |

The trip point includes the half unit, because cal switches it with the rest of the calibration configuration. The model then reads:

    trip(c)  = T0 + sum of w_i over the set bits of c
    cmp(c)   = trip(c) > 0
    search   : from bit 4 down, try the bit at 1 and clear it when cmp is high
    vout(c)  = (vref + offset + trip(c) - trip(10000)) / ratio
    error(c) = |vout(c) - 1.200 V|

The error before trim is error(10000), and the error after trim is error at the searched code. The difference between the trip point at 10000 and the offset in regulation is the half unit together with the shift from calibration to regulation. On the model bench's seeds of `signoff run signoff/ldo.toml` it lies between -0.73 and -1.55 mV at typical, -0.63 and -0.99 mV at slow_cold and -1.72 and -2.08 mV at fast_hot (cal_shift_mv), where half of bit 0 at the input is 0.5 to 0.8 mV.

Each trip point comes from a sweep in 1 mV steps over +-60 mV and a second in 10 uV steps over +-1.5 mV about the first crossing. cmp falls from 90 to 10 % of the supply within 46 uV (a scratch run on the extracted core, typical seed 1), so a coarse sweep alone misplaced the trip points by up to a tenth of an LSB (doc/notes/model_trip_resolution.md).

The model bench (`model`, a command bench of signoff/ldo.toml) runs both block runs and the whole circuit's start-up for each seed and prints the differences of code and error. Its decks hold the same ldo instance first, and ngspice draws mismatch device by device in netlist order, so the three runs share one draw. Each prints the threshold shift (delvto) of the core's first transistor, and the bench fails if they differ. The bench's start-up runs also reproduce the start-up bench's runs of the same seeds, with the same codes and errors to five digits. In `signoff run signoff/ldo.toml` the model's code is within one LSB of the transistors' on every one of the 16 seeds, and one LSB apart on typical sample 6 and fast_hot sample 2, where the errors differ by 2.44 and 2.65 mV against 1.5 mV, missed (signoff/pending). On the seeds drawn before ctrl gained the monitor's and2, in the sign-off run whose figures commit d2eba61 recorded, the model's error was the higher one on 12 of the 16; it was the lower one on 15 before the keeper, MF2's split pull device, its supply cancellation and the new C2, and which of them moved it was not run apart. The transistors' error is read at the end of an 80 us start-up, and in the extracted start-up run of typical seed 1 (`make shift`, before en's synchronizer) vout was still falling by 4.5 uV a microsecond there and lay 0.44 mV above the operating point of the same code. The cause of that slow tail was not run apart.

`make spread` runs the block runs of seeds 1 to 200 at each corner and writes doc/spread.csv and doc/spread.png. It takes its headers and netlists from a two-seed run of the model bench and checks that its own seeds 1 and 2 give the same trip points. With code 10000 the worst seed is 17.7 to 18.6 mV from 1.200 V, and after trim 5.33 mV at typical, 4.29 mV at slow_cold and 6.04 mV at fast_hot, where the output LSB is largest. The codes found lie between 7 and 21.

| corner | error before trim, mean / sigma / worst (mV) | error after trim, mean / sigma / worst (mV) | codes |
|---|---|---|---|
| typical | 5.12 / 3.93 / 18.32 | 1.33 / 1.06 / 5.33 | 9 to 20 |
| slow_cold | 5.03 / 3.79 / 17.69 | 1.07 / 0.81 / 4.29 | 7 to 21 |
| fast_hot | 5.24 / 4.08 / 18.58 | 1.92 / 1.26 / 6.04 | 10 to 19 |

![trim codes and errors over 200 seeds](spread.png)

## Logic

rtl/trim_sar.sv holds the search. Its all-zero state is the off state (cal high, code 10000), because Verilator starts registers at zero. en resets every register at once when it falls and is released through two flops, so that every register leaves the off state on one clock edge (doc/notes/trim_sar_enable_release.md).

| port | direction | function |
|---|---|---|
| clk | in | 1 MHz calibration clock |
| en | in | asynchronous reset, active low, released after two clocks |
| cmp | in | comparator decision, high when the code is too high |
| trim[4:0] | out | trim code, 10000 in the off state |
| cal | out | high in the off state and during the search |
| eq | out | high for the first clock of each bit |
| ready | out | high eight clocks after cal falls |

The logic bench (`logic`, a command bench with no corners, peakstep/logic.py) runs benches/logic/trim_sar_bench.sv in Verilator and in Icarus against a comparator that follows the model's rule. Its 424 cases are four DACs (binary with 1.4 mV a unit, bit 4 1.4 times too large, bit 4 0.8 times too small, and every bit off by its own amount), each with trip points on every code boundary and 1 uV either side of it, and beyond both ends of the range. The expected codes come from the model's search. Every case resets the logic, searches with every output checked at every clock edge, stops the clock for 160 cycles at a point that moves from case to case, holds the code for 256 cycles while cmp toggles, drops en between edges at another moving point, and searches again. benches/logic/trim_sar_reset.sv holds en low over two clock edges and counts the outputs that are X or Z. In Icarus the outputs are X before the first clock edge, because en held low from time zero makes no falling edge, and known after it. Under Verilator the same test checks the off state at time zero and after reset. `signoff run signoff/ldo.toml` gives no failure and no unknown output, and the planted slip of fault_logic (bit 2's keep rule inverted) gives 4624 failures.

The kit's stock OpenROAD flow takes trim_sar to a routed block on sky130_fd_sc_hd (flow/config.mk). The constraints (flow/constraint.sdc) set the clock at 1 MHz with a 5 % derate, drive cmp from ctrl's nand2_1 with 0.04 to 0.16 ns of input delay, and load each output with the inputs of ctrl's buffer and inverter pair and 0.05 to 0.35 ns of output delay, the delays of those cells into their switch gates in the kit's fast and slow Liberty. The flow repairs both Liberty corners (CORNERS = slow fast, with 0.1 ns of hold margin), at ss, -40 C, 1.60 V and ff, -40 C, 1.95 V, which are the slowest and fastest libraries within the supply and temperature ranges. The flow bench (peakstep/flow.py) then times the routed design with its extracted parasitics in one OpenROAD session a corner, so that no latency mixes the corners, counts the violations that detailed routing left, and runs the antenna check on the routed design. en is timed as an input of the clock's domain although it is released through the synchronizer, which only tightens the bound. `signoff run signoff/ldo.toml` gives a setup slack of 996.134 ns at the slow corner and 998.943 ns at the fast one, a hold slack of 0.255 and 0.127 ns, and no DRC or antenna violation. The block is 58.9 by 58.9 um, 141 cells of which 20 are flip-flops (6_report.json and synth_stat.txt of `make flow`). The flow took 1 min 35 s of wall time on 8 cores in `make flow`.

## Crossings

Each block's shortest bench is run at the crossings of the ranges by `make crossings`, which writes doc/crossings.md: slow_cold, ss at 1.65 V and 85 C, ff at 1.65 V and 85 C, ss devices with low res and cap, and ff devices at 1.95 V and 85 C with high res and cap. Every block meets its design bounds there, the keeper's among them (threshold 40.7 to 64.0 uA, its reference 0.46 to 0.48 uA). MF2 sinks 7.95 uA at slow_cold and 8.14 uA at ss and 85 C on the rail step of n1, against the 6 uA of K3 in the design review (doc/notes/mf2_step_current.md). The loop keeps at least 72 degrees at 100 uA and 10 mA at every crossing, on the schematic. Three findings of these runs are not misses:

- The nb copies of 1 um width carry 0.198 uA at ss and -40 C, 21 % under their nominal 0.25 uA, a narrow-width effect shared by every nb copy. The DAC unit was tuned on the measured reference.
- The transmission gate has a dead zone from about 0.75 to 1.1 V at ss and -40 C, with up to 0.9 Mohm. Of the core's switches only Xsg2, from g2 to pg, passes such levels there, at loads under 100 uA, and it is in series with ea2's current-source output, so the loop runs already include it.
- An open switch with the whole supply across it leaks up to 49 nA at ff and 85 C. Only Xsg2 in calibration sees that, with pg held by the 4 kohm pull-up. The input switch, with 0.6 V across it in calibration, leaks 18 pA.

## Mismatch

`make loop-mc` runs the loop bench with no load, at the keeper's nominal threshold of 52 uA, at 70 and at 100 uA with 20 and 100 pF, and the branches bench, on 16 fixed seeds at typical, slow_cold and fast_hot, and writes doc/mismatch.md. On the schematic the worst margin is 66.4 degrees (slow_cold, 100 pF, no load), the quiescent current reaches 10.3 uA at typical and 11.4 uA at fast_hot, and MF2's idle current 2.35 uA at fast_hot against a mean of 2.1 uA there. No seed falls under a row.

## Layout

Every analog block is drawn as a leaf of its own by a short Magic script in layout/, from the kit's device generators, with every wire placed by the script and no router. The scripts share the primitives in layout/draw.tcl: rectangles and vias, the probe of a generated device, tap lines and rings, and the channel convention of the core, in which each terminal drops a metal2 stub to its net's metal3 track in a channel below its row. `make layout` writes build/layout/LEAF.gds for each leaf and prints its size, and `make layout-png` draws doc/LEAF_layout.png. ctrl stays the kit's cells and is simulated from the kit's netlists.

| leaf | size (um) | area (um2) | wiring (fF) | configuration | its own row, worst |
|---|---|---|---|---|---|
| core | 269.8 by 134.0 | 36,158 | 2722 | signoff/core.toml | DAC's range at the input 17.0 mV (slow_cold), at least 15 mV |
| pass | 59.4 by 13.2 | 783 | 390 | signoff/pass.toml | pg at 13 mA 0.365 V (slow_cold, -40 C), at least 0.35 V |
| divider | 12.9 by 176.8 | 2,258 | 18 | signoff/divider.toml | fb's phase behind vout at 1 MHz 4.60 degrees (slow_cold), at most 10 |
| bias | 58.1 by 8.4 | 490 | 44 | signoff/bias.toml | ea1's tail current 1.944 uA (slow_cold), 1.8 to 2.2 uA |
| keeper | 112.6 by 15.0 | 1,686 | 178 | signoff/keeper.toml | sink with no load 27.75 uA (fast_hot), at most 50 uA; sink at 100 uA 1.74 nA (fast_hot), at most 20 nA |

Sizes are from `make layout`; areas (LEAF.area_um2), wiring (LEAF.wiring_fF) and rows are from `signoff run` on each configuration, which also passes KLayout's and Magic's rules and matches each layout to its schematic. Each row's bench feeds the leaf from its neighbours' schematics and reads it only at its ports. The leaves hold 41,375 um2 in all, before they are placed together.

### Core

layout/core.tcl draws the core (ea1, ea2, MF2 with its supply cancellation, the trim DAC, C1, C2 and the core's four transmission gates), one generated cell a device size. It was 168.4 by 122.8 um before MF2's pull was split into four units and its supply cancellation added; the plan's 200 by 200 um is exceeded in width, and that stands in signoff/pending. The picture is doc/core_layout.png.

Floorplan, from the bottom:

| band | what sits there |
|---|---|
| channel N | 43 metal3 tracks, one a net, for the nmos row and the DAC |
| nmos row | ea1's eight load units with ea2's and MF2's replicas and a dummy at each end, then MF2's pull mirror, the cancellation's two nb sinks, the other nb sinks, the tie, and the switches of the input, C1, MF2 and the DAC, in a ptap ring |
| channel P | 29 tracks for the pmos row |
| pmos row | the input pair with its dummies, then the tail, ea2, MF2 with its four pull and four replica units, the tie devices, the cancellation's eight copies, the DAC's reference mirror and the pmos halves of the switches, in one nwell with an ntap ring |
| channel C | 10 tracks for the capacitors and the resistor |
| capacitors | C1 and C2 as 2 x 2 arrays of MIM units (22 and 20 um), the two strips of C2's resistor beside C2 in a ptap guard ring tied to vss, MF2's 10 um coupling capacitor, the cancellation's 10 um capacitor from quiet to vss and the supply-rise capacitor |

The DAC stands right of the rows as one row of its 43 devices stacked along y, in a ptap ring of its own, and its metal2 lines drop into channel N. Left of the rows the spine carries on metal2 the 26 nets that more than one channel holds. Each device's drain, source and gate drop a metal2 stub to their net's track in the channel below the row; metal1 stays inside a device, metal3 runs along the channels and metal4 only from a capacitor's top plate to its track. The gate pad of every device is carried on metal1 east of its source, so that the three stubs stand at least 0.44 um apart for any length.

Matching:

- Input pair: A B B A, each a 20 by 1 um lvt pmos, between two dummies with all terminals on vin, so both halves share one centroid along the row. The pmos ring's left side and a tap column right of the right dummy close a ring of ntap around the pair.
- ea1's load: the eight 1 by 2 um lvt units as A B B A A B B A, with ea2's and MF2's n1-side replicas (the same unit) at the ends of the group and a dummy beyond each, all in one row and one orientation.
- DAC: bit 0 in the middle, the ninth reference diode just below it and the half unit just above it, then bits 1 to 4 and the other eight diodes in mirrored pairs about the middle (mirrored sequence: diode, 4, 3, 4, 2, 4, diode, 3, 4, 1, 4, diode, 3, 4, 2, 4, diode, 3, 4), so that every bit's centroid and the diodes' centroid lie within one unit of the middle; a dummy with all terminals on vss at each end.
- C1's top plate is on n1c and C2's on c2t, the resistor's end, MF2's coupling capacitor's on q: the high-impedance sides get the plate with the smaller parasitic, and the bottom plates sit on vout and cbn.

`signoff run signoff/core.toml` passes KLayout's and Magic's rules, matches the layout to cells/core.spice, extracts 2718 fF of wiring (core.wiring_fF), and gives the DAC's range at the input as 20.8, 17.0 and 23.9 mV either side at typical, slow_cold and fast_hot against the specification's 15 mV. Its fault dac_dummy_drain, which ties the drain of the DAC's top dummy to bit 4's line, fails lvs.

### Pass device

layout/pass.tcl draws the array as one row of 108 fingers of pfet_01v8, 10 by 0.2 um, in two generated cells of 54 fingers on shared diffusion strips, with the sense finger between them at the centre of the row. The finger has the array's gate, source net and gate direction, on a diffusion of its own 0.335 um from each half, since its drain is sense. The pg pull-up stands left of the array, and one ntap ring on vin encloses the leaf in one nwell (doc/pass_layout.png).

At l 0.2 um the generator contacts the gates of neighbouring fingers at opposite ends, so pg is strapped on metal1 along both ends of the row, and the two straps are joined left of the array. The strips alternate between vin and vout, with vin at both ends of each half. Every vin strip drops a column of 13 via1 cuts over its upper half into a metal2 plate that reaches the top edge, and every vout strip does the same over its lower half into a plate that reaches the bottom edge. The sense drain leaves between the plates on metal3.

| port | layer | place |
|---|---|---|
| vin | metal2 | top edge of the vin plate, 55.3 um wide |
| pg | metal3 | left edge, middle of the row |
| vout | metal2 | bottom edge of the vout plate, 55.3 um wide |
| cal_b | metal3 | bottom edge, left of the array |
| sense | metal3 | bottom edge, centre of the row |

Extraction is capacitance only, so the resistance from each plate's outer edge to the array's diffusion is reckoned by hand from the kit's sheet and contact resistances (Magic's technology file for sky130A, its high resistance and capacitance corner, which slow_cold uses) and the cut counts of the written GDS. The table is in doc/notes/pass_layout.md. It gives 0.595 ohm at vin and 0.606 ohm at vout, 7.7 and 7.9 mV at 13 mA, nine tenths of it in the 1624 and 1566 diffusion contacts, which the device's width sets; at the file's nominal values the sums are 0.405 and 0.413 ohm. cells/ldo.spice and benches/forced_ldo.inc put 0.6 ohm at vin and 0.61 ohm at vout in series with the pass leaf, and the leaf's own bench does the same. At 13 mA and 85 C every strap and cut carries less than the average DC limit that the kit's sky130_fd_sc_hd technology LEF gives at 90 C; the closest is 2.2 mA/um in a metal2 plate fed from one end, against 2.8 mA/um.

The row pass_gate_13m (benches/leaves/pass.sp) holds the vout pin at 1.2 V through the vout strap, sweeps pg with the pull-up off and the sense drain into the keeper, and gives pg at 13 mA as 0.365 V at slow_cold and -40 C and 0.551 V at 85 C. The schematic with no wiring gave 0.374 V, so the straps take 9 mV of the 24 mV margin. The same bench adds 1 ohm at vin and finds by interpolation that 1.11 ohm of supply wiring beyond the plate brings pg to its floor; the pin table's limit of 0.3 ohm from the supply to the vin plate keeps 11 mV of margin, as the 1 ohm before the straps did.

### Divider

layout/divider.tcl draws the ten res_high_po strips, 0.69 by 160 um and straight, as one generated array in its own ptap guard ring, which is the strips' body terminal on vss. The halves run A B B A A B B A between the two dummies, so both centroids lie on the array's middle and a linear gradient leaves the ratio alone; t1 b1 t2 b2 would have set them one pitch (1.17 um) apart. The two segments that meet at fb stand side by side in the middle, so fb is a short metal1 bridge between their north pads, with a riser from it to C_ff past the north end of the strips (doc/divider_layout.png).

| position, west to east | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| strip | XRd1 | XRt2 | XRb4 | XRb3 | XRt3 | XRt4 | XRb1 | XRb2 | XRt1 | XRd2 |
| north pad | vss | t2 | vss | b2 | t2 | fb | fb | b2 | vout | vss |
| south pad | vss | t1 | b3 | b3 | t3 | t3 | b1 | b1 | t1 | vss |

Neighbouring pads on one net are bridged on metal1, and a net with pads further apart takes a metal2 track past the guard ring. C_ff's top plate is fb, reached on metal4 from the via stack at the top of fb's riser, and its bottom plate vout, by a metal3 strap. fb carries 4.7 fF of wiring, 2.3 fF of it to vout. The row fb_phase (benches/leaves/divider.sp, vout driven, fb into the input switch and the pair's input side) gives fb's phase behind vout at 1 MHz as 3.88, 4.60 and 3.66 degrees at typical, slow_cold and fast_hot, against 3.73, 4.44 and 3.52 on the schematic, and the ratio fb/vout as 0.5000002 or nearer.

### Bias mirror

layout/bias.tcl draws the six 2 by 4 um units in one row over one channel of five tracks: the nmos as dummy, XMn0a, XMn1, XMn0b, XMn2, dummy in a ptap ring, so that the pb copy XMn1 shares the centroid of the input diode's two units, and the pmos as dummy, XMp0, XMp1, dummy in their own nwell with an ntap ring beside it (doc/bias_layout.png). Dummies have every terminal on their ring's rail. XMn2 mirrors into the core's nb sinks, which stand in the core's nmos row, so the leaf matches only the ibias to pb copy and the pb pair. The row tail_reference (benches/blocks/bias.sp, the core's four tail units on pb) gives 1.997, 1.944 and 2.033 uA at typical, slow_cold and fast_hot.

### Keeper

layout/keeper.tcl draws the keeper in the core's manner: the pmos row with the diode and its copy in an ntap ring in one nwell, and above it the nmos row with the nmos mirror and the ik stack in one ptap ring. The rows face each other across one metal2 line that joins every mirror terminal, channel P below the pmos row carries vin and a short piece of sense, channel N above the nmos row the other nets, and sense reaches both on a metal2 spine west of the rows (doc/keeper_layout.png). Each group is interleaved about the middle of its row with a dummy at each end, so the units of each mirror share one centroid and each group's mismatch is drawn over its whole area, as the schematic's mult assumes.

| group | order from the west end |
|---|---|
| XMdiode : XMcopy (pfet 2 by 0.3 um) | dummy, 4 copies, diode, 8 copies, diode, 8 copies, diode, 8 copies, diode, 4 copies, dummy |
| XMfoot : XMsink (nfet 1.5 by 0.3 um) | dummy, 5 sinks, foot, 10 sinks, foot, 5 sinks, dummy |
| XMik over XMiks (nfet 2 by 4 um) | dummy, 4 XMiks, XMik, 5 XMiks, dummy |

The gates of the copy and the diode are joined by a metal1 strap below their gate pads with the diode drains on it, so sense needs only 6.7 um of track in channel P, and the sink and foot gates drop their own stubs onto the mirror line. Any capacitance between sense and mirror is multiplied by nine at the mirror, because the copy returns eight times the current that it draws through the diode; 2.4 fF is left, 1.6 fF of it inside the copies. The mirror node is 0.177 to 0.181 pF on the extracted keeper against 0.127 to 0.128 pF on the schematic, and its pole 36 to 39 MHz against 50 to 55 MHz, which stands in signoff/pending as keeper_mirror_drawn. The loop's gain margin with no load depends on sense's wiring more than on mirror's (doc/notes/keeper_layout.md), and the first drawing, with 0.235 pF on mirror and 47.7 fF on sense, had cost about 1 dB of it at fast_hot on seeds. The rows of signoff/keeper.toml (benches/leaves/keeper.sp, the pass device with pg swept and nb from the bias cell) give the sink with no load as 23.52, 19.29 and 27.75 uA and the sink with the pass device at 100 uA as 0.79, 0.63 and 1.74 nA at typical, slow_cold and fast_hot. The sink's 52 uA at most, at fast_hot with the pass device off, is 0.16 mA/um on its 0.33 um tracks.

### Supply monitor

layout/monitor.tcl draws the divider's 50 strips as one array with a vss dummy at each end, in order from vss to vin, and below it the rows of the comparator: the lvt load and the pair each ABBA between dummies, the tail's ten nb units and the sink's twenty. The tap is one net in the schematic and one line (TAP) in the script, which the planted fault monitor_tap_shift moves by one strip in both. The block is 68.1 by 226.3 um, most of it the divider, whose 8.3 Mohm keep it under 0.4 uA (doc/notes/monitor.md).

### With every block drawn

signoff/ldo.toml lists the six leaves with their layouts and never ldo itself, so every row runs on their extractions together. cells/ldo.spice and benches/forced_ldo.inc keep only the estimated loads of the nets between the blocks (5 fF on fb, 50 fF on vout) and the pass array's strap resistors, until the leaves are placed together. `make shift` runs the sign-off benches once on the schematics and once with every leaf extracted, checks in each run's decks which netlist of each leaf was read, and sums each leaf's extracted wiring on the loop's nodes (doc/extraction_shift.md):

| node | core | pass | divider | keeper | top level | total |
|---|---|---|---|---|---|---|
| n1 | 92.8 fF | | | | | 92.8 fF |
| pg | 231.1 fF | 82.1 fF | | | | 313.2 fF |
| fb | 66.4 fF | | 4.7 fF | | 5.0 fF | 76.1 fF |
| sense | | 5.2 fF | | 35.3 fF | | 40.5 fF |
| vout | 365.6 fF | 245.5 fF | 5.3 fF | 21.8 fF | 50.0 fF | 688.2 fF |

The schematics carry no wiring inside the blocks, since lvs refuses ideal capacitors in a drawn leaf's schematic; the make targets that run on the schematic alone (branches, operating, crossings, loop-mc) run without it. pg's 313 fF is the largest, most of it inside the core, to vout (in parallel with C2) and to MF2's nodes. The pass leaf adds 82 fF on pg, 47 fF of it to vin, and 245 fF on vout, most of it to vin between the plates, where the 20 to 100 pF of the load swamps it. fb's 76 fF is mostly the core's input wiring, which the divider's own row leaves out: with the other 71 fF put at fb to ground, a scratch copy of the divider's bench gives 8.67 degrees of lag at 1 MHz at slow_cold against the row's 4.60, still under its 10 degrees. C_ff was sized for about 40 fF at fb; the loop bench, which breaks the loop at fb, holds all of it.

From the schematics to every leaf extracted, the phase margin falls by 6.3 degrees to 66.0 at 100 uA to 10 mA, by 7.5 degrees to 63.2 with no load, and by 8.9 degrees to 61.1 on the keeper row's worst seed. The undershoot rises by 68 mV to 274 mV, on the dip after the light edge at fast_hot and 100 pF, and the overshoot by 27 mV to 205 mV; the heavy edge gives 254.8 mV there. The supply rejection falls by 3.2 dB to 27.0 dB and the noise estimate rises by 16 uVrms to 172 uVrms. The quiescent current, start-up, dropout and supply current with no load move by under 1 %. The errors after trim move by up to 2.6 mV either way, because the extraction renames and reorders the devices, so a seed draws another mismatch for each of them; the shift of a seed's error is not a shift of the circuit.

Against the run with the core alone drawn (the previous version of doc/extraction_shift.md), drawing the other four leaves moved the rows little except the load step and the gain margin with no load. Scratch runs of the step bench at fast_hot and 100 pF with one leaf put back to its schematic at a time (doc/notes/step_target.md) gave most of the rise of the undershoot to the keeper, whose mirror node turns its sink off later after the light edge. The keeper's first drawing, with 0.235 pF on mirror and 47.7 fF on sense, also took the gain margin with no load and 100 pF at fast_hot from 3.74 to 3.14 dB on the nominal devices and to 1.76 dB on a seed; the redrawn keeper gives 3.32 dB and 3.10 to 3.45 dB on the three seeds of phase_margin_keeper (doc/notes/keeper_layout.md).

## Run time

One start-up run of the whole circuit with its logic, 80 us at slow_cold, takes 4.0 s of CPU (ngspice by hand on the sign-off deck of that corner, with the sign-off init). CI makes 19 start-up runs (three nominal corners, ten typical seeds and three seeds at each other corner), one quiescent run and 16 drift points of four ngspice runs each, and for the planted faults reruns the phase margin row and the function row at every corner, the quiescent row and the logic bench once. The model bench adds 16 runs of one start-up and two block runs each. Its calibration run, two sweeps at each of six codes and about 2,500 operating points in all, is the longest part: the whole bench took 55 s for typical seed 1 on an idle machine, timed with `time`. `bash .ci/run` on a clean clone of commit cd320f7, with every analog block drawn, took 16 min 32 s of wall time on 8 cores, against an aim of 30 minutes, from the run's start and end. It draws the five leaves (`make layout`), runs the 139 tests in 37 s, and signs off each configuration, from the check lines of that run: signoff/bias.toml (drc 4 s, lvs, extraction and its row 1 s each), signoff/core.toml (drc 7 s, lvs and extraction 2 s each, the DAC's range 27 s, its layout fault 4 s), signoff/divider.toml (drc 5 s, lvs, extraction and its row 1 s each, its layout fault 2 s), signoff/keeper.toml (drc 5 s, lvs and extraction 1 s each, its rows 15 s), signoff/ldo.toml on the five extractions (rows 739 s with the flow, the four planted faults 55 s) and signoff/pass.toml (drc 6 s, lvs and extraction 1 s each, its row 85 s). With the core alone drawn it had taken 5 min 42 s, with the regulator's rows at 258 s; what makes up the rise of the rows was not run apart. With the lift of MF2's held nodes, the supply-rise boost and the power-on and sag rows, `bash .ci/run` on a clean clone of commit 3bd1a3f took 40 min 45 s of wall time on 8 cores, with the regulator's rows at 2016 s and its five planted faults at 181 s; short probe runs of the sag bench shared the machine during part of it. `make spread`, outside CI, took 68 minutes of wall time on 8 cores for its 600 seeds and the two-seed base run.

With the supply monitor's rows, `bash .ci/run` on a clean clone of commit 72fb58e took 82 minutes on 8 cores up to the end of the regulator's configuration, whose rows took 4471 s and its six planted faults 319 s; the slow power-on's 17 runs, of up to 701 us of the whole circuit each, are the longest of the added runs. That run stopped there on the two model rows now in signoff/pending.
