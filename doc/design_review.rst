Design review
=============

The plan was reviewed once before design work, and a second set of cases was read against it later.
The first landing was then reviewed on its netlists and waveforms (rows L1 to L4 and P1 to P5).
Rows M1 and M2 are cases in trim_sar that no RTL simulation shows, met while its bench was built.
Rows G1 and K1 to K5 are the findings of the design review on the landed regulator and on the
plan's sections for the work beyond the specification. Rows N1, N4, N6 to N9 and NS1 come from the
review of the regulator with every block drawn, on its damping at light load, a power-on from a supply
ramp, a sag of the supply and a slow power-on (NS1 is that review's S1, renamed here beside the earlier
S1), and rows U1 to U5 from its reading of the plan for the supply monitor.
Each row gives the failing case, its severity, the fix or the reason for none, and what covers it
now. A row whose cover is not built says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One output LSB is above the 1.5 mV agreement, and a static model misses residuals below
       0.2 LSB, since n1 rests at a rail after each decision.
     - serious
     - eq shorts n1 to ta for the first clock of each bit. The model takes the trip offset in
       calibration, the offset in regulation at 1 mA, five bit weights and the divider ratio from
       block runs that share the seed's mismatch draw with its start-up run.
     - model_code_typical, model_code, model_error_typical and model_error (model bench, ten seeds
       at typical and three at each other corner, extracted core); tests/test_model.py, with
       searches replayed at the bit boundaries.
   * - R2
     - A pass device sized for 10 mA alone leaves pg at its floor, falls into triode and loses
       phase margin at 10 mA.
     - serious
     - The pass device carries 13 mA at 1.65 V, ss, -40 and 85 C with pg at 0.35 V or higher and
       stays saturated at 10 mA.
     - benches/blocks/pass.sp; the dropout and phase_margin rows.
   * - R3
     - A truncating search and a narrow divider stack up to 10.6 mV.
     - moderate
     - A half unit in the DAC during calibration rounds the search. Divider halves are 0.69 um wide
       and 440 um2.
     - trim_error rows on their seeds; `make spread`, the model on block runs of 200 seeds at
       each corner (doc/spread.csv).
   * - R4
     - pg swings about 0.6 V at slow_cold, so 25 uA from MF2 uses most of the edge.
     - moderate
     - MF2 is class AB in both directions, so neither current is set by its bias.
     - undershoot and overshoot rows at slow_cold and 20 pF. The mf2 block bench (make crossings)
       measured 10.3 uA sourced and 6.1 uA sunk at slow_cold for a rail step of n1, short of the
       50 uA; the target is now 6 uA each way (K3), met with 9.95 and 7.95 uA there.
   * - R5
     - Whole-circuit transients of 90 to 150 s make CI an hour on two cores.
     - serious on 2 cores
     - Benches without calibration force the code. The first slow_cold whole-circuit run is timed.
     - The timing in the design notes. A whole-circuit start-up run takes about 4 s of CPU at
       slow_cold.
   * - R6
     - Verilator starts registers at zero, so the operating point is solved in regulation with
       code 00000.
     - moderate
     - The all-zero state is the off state. The d_cosim wrapper also sends the off state as all
       zeros, because d_cosim holds its outputs low through the operating point.
     - logic_reset (the Icarus reset test of the logic bench); the same test under Verilator,
       which counts as a failure of logic_bench any output off its off-state value at time zero
       or after reset; tests/test_logic.py checks cal and the code at time zero in ngspice.
   * - R7
     - A DAC of exactly 15 mV at -40 C falls short on half the slow_cold seeds.
     - moderate
     - 16 mV nominal at -40 C.
     - dac_range, the row of `signoff run signoff/core.toml` on the extracted core alone (DAC's range
       at the input at codes 0 and 31, every corner, 15 mV either side): 17.0 mV at worst, at
       slow_cold.
   * - R8
     - An offset between the null points of ea2 and MF2 raises the quiescent current or starves
       ea2.
     - moderate
     - Their n1-side devices are units of ea1's load.
     - quiescent row; phase_margin rows; the branch currents of make branches at every corner;
       make loop-mc, which runs the loop, the quiescent current and MF2's idle current on 16 seeds
       at each corner (doc/mismatch.md).
   * - R9
     - A standard-threshold input pair leaves the tail without headroom at slow_cold.
     - moderate
     - pfet_01v8_lvt input pair.
     - dropout row at slow_cold; every slow_cold run.
   * - R10
     - C_ff larger than fb's own capacitance raises beta at crossover and costs phase margin.
     - moderate
     - C_ff only balances fb's node, and C1 uses the real beta.
     - phase_margin at 100 uA and 100 pF.
   * - S1
     - The trim's worth at the input follows gm1 over temperature and the pair's threshold offset
       does not, so a code found cold and held hot leaves part of the offset.
     - moderate
     - None needed so far. gm1 moves by 15 % from -40 to 85 C at typical, not by the 54 % of
       weak inversion, because the pair runs in moderate inversion.
     - trim_drift, a row of the project's own configuration (drift bench, ten seeds).
   * - S2
     - Undershoot was taken only on the heavy edge and overshoot only on the light one, so a dip
       after the load release went unmeasured.
     - moderate
     - Undershoot and overshoot are the largest excursions below and above the settled value over
       both edges, each from its edge to the end of its window.
     - peakstep/step.py and its tests with a dip after the release.
   * - L1
     - The loop had margin only from the minimum load up: 34 degrees at 70 uA and -1 degree at
       50 uA at fast_hot and 100 pF, and the light edge of the load step rang at 1.4 MHz.
     - serious
     - C1 doubled to 3.93 pF, near the Butterworth value at fast_hot and 60 uA. The first stage's
       bias is unchanged. That left a minimum load of 25 uA at 100 pF, which the keeper of G1 and
       K1 removes.
     - phase_margin_light (45 degrees with no load and at 10, 30 and 70 uA, every corner, 20 and
       100 pF); make light-load.
   * - L2
     - The held-code drift row ran at the typical process only, and its decks took vdd from the
       start-up body, so every corner's drift run was made at 1.8 V.
     - moderate
     - trim_drift_corners runs three seeds at slow_cold and fast_hot. The drift decks take the
       supply from the corner's header alone.
     - trim_drift and trim_drift_corners; a test that the drift decks hold one supply line.
   * - L3
     - The pass gate kept 7 mV above its 0.35 V floor at 13 mA, ss, -40 C and 1.65 V, with no
       wiring resistance.
     - moderate
     - A ninth pass copy, which leaves 24 mV, and a vin wiring limit of 1 ohm in the pin table.
     - pass_floor in make crossings; the dropout row at slow_cold.
   * - L4
     - The start-up and quiescent decks repeated one stimulus, and the drift script read the
       start-up deck's body.
     - style
     - benches/whole_circuit.inc, read by both decks and the drift script.
     - the startup, quiescent and drift rows.
   * - P1
     - A first-stage bias that follows the load would give the DAC another worth in calibration
       than at 1 mA.
     - serious
     - The first stage's bias is fixed. The light-load repair changes only C1.
     - trim_error rows.
   * - P2
     - Signed benches probed devices inside the core, and the drift script built its netlist from
       the core's schematic file, which would fail or silently simulate the schematic after
       extraction.
     - serious
     - The signed benches reach the core through its ports and the nets above it. The branch
       currents and the operating gm moved to benches/schematic.toml (make branches, make
       operating). core is listed as a leaf, so the drift script takes it from the sign-off netlist.
     - `signoff run signoff/ldo.toml` with the core drawn and listed with its layout key: every
       row runs on the extracted core, whose decks start the core with Magic's header and name
       nets that only the extraction makes (doc/notes/core_layout.md); `make shift` checks each
       run's decks for the core's source (doc/extraction_shift.md).
   * - P3
     - Some planted faults cannot be caught, such as a broken centroid or C_ff on the wrong node.
     - moderate
     - The circuit fault swaps the phases of C1's switch, which leaves C1 open in regulation; it
       is planted in the drawn core and its schematic alike, so that the extraction carries it.
       The layout fault ties the drain of a DAC dummy to bit 4's line, which lvs sees.
     - the faults check of `signoff run signoff/ldo.toml` (c1_switch_phase, caught by
       phase_margin) and of `signoff run signoff/core.toml` (dac_dummy_drain, caught by lvs).
   * - P4
     - The flow figures first planned differed from the names of the rows that judge them, so
       those rows would never have been judged.
     - moderate
     - The flow bench prints exactly flow.setup_slack_slow_ns, flow.hold_slack_slow_ns,
       flow.setup_slack_fast_ns, flow.hold_slack_fast_ns, flow.drc_violations and
       flow.antenna_violations, and no other figure.
     - flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_drc and flow_antenna
       (flow bench of `signoff run signoff/ldo.toml`, peakstep/flow.py); tests/test_flow.py.
   * - P5
     - The load-range repair, the crossings, a fault, the layout, extraction and the swap in one
       piece of work would stall the drawing on a miss in the loop.
     - moderate
     - The work landed in pieces, each green on its own: the repairs, crossings and circuit fault;
       the drawn core with its configuration and the swap; the model and the logic; the flow with
       the datasheet.
     - each piece's own run of .ci/run on a clean clone.
   * - M1
     - en rises within the registers' recovery time before a clock edge, so some leave reset on
       that edge and others a clock later; with searching set and position at 0 the search
       decides bit 0 alone and releases the loop with a wrong code.
     - serious
     - en passes two synchronizer flops, reset by en, before the search may start. The all-zero
       state stays the off state, and ready rises 2 us later (doc/notes/trim_sar_enable_release.md).
     - logic_bench, which checks every output at every edge with the two synchronizer clocks;
       the startup row.
   * - M2
     - cmp changes at a clock edge, and the flop that takes the decision is left undecided.
     - minor
     - None. Nothing reads that bit within the clock period except the DAC, and either value is a
       correct decision for a trip point that close.
     - flow_setup_slow and flow_hold_fast, which time cmp from ctrl's nand2 into the decision
       flops at both Liberty corners, so a settled cmp is always taken. The undecided flop itself
       is not simulated; the reason it does no harm is in doc/notes/trim_sar_enable_release.md.
   * - G1
     - Margin was bought with bandwidth: C1 doubled to 3.93 pF keeps 45 degrees only down to
       30 uA at 100 pF, the crossover fell to about 0.36 MHz, the supply rejection at 100 kHz to
       21.2 dB against its 26 dB stretch row, and the undershoot holds 271 mV against 300 mV.
     - serious
     - A keeper holds the pass current up below its threshold, so the loop keeps 45 degrees from
       no load. C1 stays at 3.93 pF, since 3.41 pF left 1.6 dB of gain margin with no load
       (doc/notes/c1_gain_margin.md), and C2 was placed again at 2.64 pF. Two copies of MF2's pull
       device cancel its supply term at pg (doc/notes/psrr_tracking.md). The step rows are aimed
       at 200 mV by stretch rows, which are missed and listed (doc/notes/step_target.md).
     - phase_margin_light at 0, 10, 30 and 70 uA; the psrr stretch row; undershoot_target and
       overshoot_target, with the best figures in signoff/pending (`signoff run
       signoff/ldo.toml`, extracted core).
   * - K1
     - A keeper that gives way by 100 uA has a narrow window for its threshold T, which limits
       how far C1 can come down; near T the keeper's mirror carries almost nothing and the loop
       runs on the pass device alone.
     - serious
     - T is 40.7 to 64.0 uA over the corners and spans 28.0 to 79.7 uA at three deviations over
       16 seeds, above the bare loop's 20 to 30 uA at C1 of 3.93 pF and under 100 uA. The
       sense finger's drain is set by a diode at L 0.3 against DIBL, K near 100 is mostly in a
       PMOS copy, and the mirror node stays at 0.127 to 0.128 pF at the crossings (doc/notes/keeper.md); over 16
       seeds it reaches 0.131 pF and the added current 0.544 uA, listed as keeper_seeds in
       signoff/pending. The
       rejection was restored by pg's tracking of vin, not by C1.
     - phase_margin_keeper (no load and 52 uA, three seeds at every corner, 20 and 100 pF);
       `make light-load` on a 2 uA grid from 0.4 T to 1.5 T, which prints 0 uA at every corner;
       the keeper block bench in `make crossings`; the psrr stretch row.
   * - K2
     - Drawing the regulator as one cell and listing it in signoff/ldo.toml would hide the listed
       leaves, so the forced-code benches fall back to the schematics with nothing to show it.
     - serious
     - signoff/ldo.toml lists the five drawn leaves (core, pass, divider, bias, keeper) with their
       layouts and never ldo; ctrl stays the kit's cells. A configuration of the whole regulator
       waits for the drawn assembly.
     - `make shift`'s check of every run's decks for each drawn leaf's source
       (doc/extraction_shift.md); each leaf's own configuration (signoff/core.toml, pass.toml,
       divider.toml, bias.toml, keeper.toml), each run by CI.
   * - K3
     - MF2's 50 uA target rested on a 0.6 V swing of pg that the nine-copy pass device no longer
       has.
     - moderate
     - The bound is 6 uA each way for the rail step of n1 at every crossing, ss at 85 C added.
       The pull device is four units of its old size, so its idle current and gm stay close to
       their old values (doc/notes/mf2_step_current.md). A slew boost in ea1 was tried for the
       step targets and not kept (doc/notes/step_target.md).
     - the mf2 bounds of `make crossings` (7.95 uA sunk at slow_cold, 8.14 uA at ss and 85 C);
       the step rows, on seeds as well, and their 200 mV stretch rows.
   * - K4
     - No row or sweep reaches the keeper's threshold or its spread, and the loop's mismatch run
       covers 70 and 100 uA only.
     - moderate
     - Rows at no load and at the nominal threshold on seeds, the 2 uA grid of K1, and the
       mismatch run at both.
     - phase_margin_keeper; `make light-load`; `make loop-mc` with no load and at 52 uA on 16
       seeds (doc/mismatch.md, schematic); keeper_threshold and the other keeper bounds of the
       keeper block bench.
   * - K5
     - Extraction is capacitance only, so a drawn pass array's strap and contact resistance
       reaches no figure, against the 24 mV that pg keeps above its floor.
     - moderate
     - The drawn straps and diffusion contacts are reckoned by hand at the kit's high resistance
       corner, 0.595 ohm at vin and 0.606 ohm at vout (doc/notes/pass_layout.md), and put in
       series with the pass leaf as 0.6 and 0.61 ohm in cells/ldo.spice, benches/forced_ldo.inc
       and the leaf's bench. The pin table's vin limit becomes 0.3 ohm from the supply to the vin
       plate, which keeps 11 mV of pg's margin.
     - pass_gate_13m of signoff/pass.toml (0.365 V at slow_cold and -40 C, with 1.11 ohm of
       supply wiring left to the floor); the dropout row of signoff/ldo.toml with those resistors.
   * - N6
     - The regulator does not power on from a supply ramp with en tied to vin: quiet starts at vss
       on its capacitor, climbs through its tie at about 0.35 mV/us, and its eight cancellation
       units hold pg at vin, so vout is 0 V 100 us after a 20 us ramp at every corner.
     - serious
     - quiet is reset to qr in calibration, as q is, and both are lifted from below while quiet's
       cancellation unit carries more than four units; every node held by a capacitor and a weak
       tie was checked (doc/notes/held_nodes.md).
     - power_on and power_on_ready (vin from 0 V in 20 us, en tied to vin, 1 mA, 100 pF, every
       corner, every leaf extracted): 1.71 mV at worst, slow_cold.
   * - N7
     - A sag of the supply leaves q and quiet 0.16 to 0.39 V below qr after it returns, since
       their ties lift them at about 0.15 nA, and the cancellation units then fight the pull pair:
       vout 1.18 % low 10 us after a 20 us sag to 1.30 V at slow_cold and 10 mA. Out of dropout
       the pass device carries vout up with vin while n1 sits at its rail (251 mV over).
     - serious
     - The lift of N6 brings both back within about 1 us (q is left up to 0.14 V above qr by
       n1's coupling, listed as held_q_above); a rise of vin drives MF2's push pair through a
       capacitor and a rectified mirror, so pg follows vin out of dropout
       (doc/notes/dropout_return.md).
     - supply_sag and supply_sag_overshoot (1 and 10 mA, 100 pF, every corner): 0.32 % and
       213 mV at worst, slow_cold, 10 mA; the planted fault fault_quiet_lift (the lift switch
       of quiet drawn 10 um long) fails supply_sag.
   * - N1
     - The non-dominant pair is underdamped at light load: with no load and 100 pF at fast_hot the
       loop kept 65.7 degrees of phase margin but 3.07 dB of gain margin (2.38 dB on a seed at
       52 uA), and a 10 uA step rang with each extremum 0.63 of the last of its sign.
     - serious
     - A kit poly resistor of 15.2 kohm in series with C2 on its pg side, and C2 placed again at
       3.26 pF with pg's own capacitance counted; more resistance rings against pg's capacitance
       with 20 pF, and a larger C2 costs the supply rejection (doc/notes/light_load_damping.md).
       The gain margin with no load at fast_hot stays under 6 dB on two seeds (5.63 and 5.94 dB),
       listed in signoff/pending after three recorded attempts (5.75 and 5.86 dB at 1 and 2 uA on the same seed in `make light-load`).
     - gain_margin, gain_margin_light and gain_margin_keeper at 6 dB wherever a phase-margin row
       stands; ring_decay at 0.25 (10 uA from no load and from 10 uA, 20 and 100 pF, every corner):
       0.20 at worst, fast_hot, no load, 100 pF; the planted fault fault_zero_resistor (the
       resistor drawn with a tenth of its squares) fails gain_margin_light.
   * - N4
     - The phase-margin rows passed at 61 to 66 degrees while the closed loop's damping ratio at
       light load was about 0.1, and no row held the gain margin or a transient at light load.
     - serious
     - The loop script fails a run whose phase never reaches -180 degrees in its band, and every
       run gives its gain margin; `make light-load` lists both margins at every point and seed.
     - the rows of N1; the README and datasheet give the gain margin, the ring and the settling
       after a step to no load beside the phase margin.
   * - N9
     - A load step to no load from 5 mA or 300 uA with 100 pF ended in a sustained swing of 371 to
       470 mV peak-to-peak at about 620 kHz: MF2's push takes pg past the pass device's cut-off,
       the keeper's sink pulls vout down, and the pass device turns hard on.
     - serious
     - The zero of N1 ends it at every corner; no bypass is drawn across the resistor, since it
       carries at most 120 mV on the locked step's edges and 310 mV only in the step to no load,
       where a bypass must not conduct (doc/notes/light_load_damping.md).
     - step_zero_settle at 5 us and step_zero_ripple at 2.4 mV (5 mA and 300 uA to no load,
       500 ns, 20 and 100 pF, every corner): 4.18 us and 0.078 mV at worst, slow_cold, 5 mA.
   * - NS1
     - The keeper cannot lift the gain margin at its own threshold, where its mirror carries
       nothing, and holding the pass current nearer its threshold with no load would cost about
       32 uA against the 60 uA budget.
     - serious
     - The zero of N1 leads and the keeper's gain is no lever; the margin is judged on the seeds of
       the keeper rows at no load and at the nominal threshold, and on the 2 uA grid of
       `make light-load`.
     - gain_margin_keeper (three seeds at every corner); `make light-load`.
   * - N8
     - On a slow power-on with en tied to vin the search ran on a supply that could not serve it:
       the logic left reset as en passed about 0.9 V, and the code held was 31 at typical and
       slow_cold.
     - serious
     - A supply monitor (cells/monitor.spice, a drawn leaf) holds trim_sar in reset through ctrl's
       and2 until vin passes 1.500 V, 76 mV above the highest supply floor found (1.40 V, slow_cold
       seed 5, doc/supply_floor.md) and under the 1.60 V cap (doc/notes/power_on_reset.md).
     - monitor_rise (1.46 to 1.54 V, 16 seeds, every corner): 1.476 to 1.513 V; power_on_slow,
       power_on_slow_code and their rows on seeds 1 to 7 at typical and slow_cold (0 to 1.45 V
       in 20 us, then 1 mV/us, en tied to vin): code 16 at every corner on nominal devices, the
       same code as from a steady supply.
   * - U1
     - With en tied to vin trim_sar's reset never acts in silicon, so its flops power up closed
       with any code and ready high, or in the middle of a search.
     - serious
     - good is low from vin = 0 V, also while the monitor is unpowered, and its AND with en is
       trim_sar's en; the benches read the logic's inputs against half of vin, so en tied to vin
       is high from the first instant and only the monitor resets the logic.
     - the reset test (Icarus and Verilator): en high and good low from unknown states, from a held
       code with ready high and from the middle of a search, all to the off state;
       monitor_low_below (good at most 0.1 V under the rising threshold from 0 V): 0.063 V at
       worst, slow_cold.
   * - U2
     - After ready the clock may stop, so a reset by a sag below the falling threshold would leave
       vout at 0 V until the clock returned, and supply_sag stopped about 170 mV above that
       threshold at one load.
     - serious
     - A sag above the falling threshold keeps the code with no clock; below it ready falls and
       the search reruns, and the datasheet's pin table says that the clock must run while ready
       is low.
     - supply_sag_held with its ready and code rows (vin to 1.25 V, 30 mV above the falling
       threshold's upper limit, clock stopped, 1 and 10 mA): code kept and ready high at every
       corner, 0.33 % at worst; supply_sag_deep with its reset and ready rows (0.8 V for 20 us,
       clock running): ready falls, and 100 us after the return the error is 1.99 mV at worst.
   * - U3
     - The rising threshold's floor was set on nominal devices, where the offset is zero, so a seed
       whose code drifts with the supply would not be seen.
     - serious
     - The floor is the lowest supply at which the code equals the one found at the corner's
       supply, on nominal devices and on seeds 1 to 7, which hold the largest offsets at typical
       and slow_cold, plus the monitor's spread.
     - `make supply-floor` (doc/supply_floor.md); power_on_slow_seeds, power_on_slow_seeds_ready
       and power_on_slow_seeds_code at typical and slow_cold.
   * - U4
     - A sag during the search that stays above the falling threshold let the search go on while
       n1 was thrown to a rail, and the wrong code was then held with ready high.
     - serious
     - While cal is high the monitor falls 35 mV under its rising threshold, and the low falling
       threshold applies only once the code is held.
     - monitor_hysteresis (28 to 42 mV): 33.3 to 37.9 mV; supply_sag_search with its reset and
       ready rows (1.40 V for 5 us in the second bit, every corner): the logic is reset, and
       100 us after the return the error is 2.38 mV at worst, fast_hot.
   * - U5
     - A monitor on 0.5 uA has a large offset, and limits chosen from a sweep at the corners alone
       could span a window wide enough that a divider slip stays inside.
     - serious
     - The monitor's rows run 16 fixed seeds at every corner with numeric limits, and one strip of
       the divider moves the rising threshold by about 5 %.
     - the monitor's rows; the planted fault monitor_tap_shift (the tap one strip up, in the
       schematic and the layout script) gives 1.410 to 1.455 V and fails monitor_rise.
   * - U6
     - With en tied to vin, a vref that follows vin lets the search run below the rising
       threshold, or keeps ready high in a deep sag.
     - serious
     - Datasheet: vref at 0.6 V before vin rises and through sags.
     - Not built.
