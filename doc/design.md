# Design notes

## Loop sizing

The compensation follows the third-order Butterworth placement of nested Miller compensation from "Low-Power, High-Transient Response Capacitors-Less Low-Dropout Regulator" (Li, Ma and Teng), Section 2, equation 4. MF2 and ea2 drive the same node, so the second stage enters as gm2e = gm2 + gmf2. The equations are evaluated at 100 uA and 100 pF at slow_cold by `python3 -m peakstep.butterworth`:

    GBW = (gm3 - gm2e) / (4 CL)
    C2  = gm2e gm3 / (2 GBW (gm3 - gm2e))
    C1  = beta gm1 / GBW,  beta = 0.5

The transconductances come from the operating bench (benches/operating.sp, an operating-point print at the end of a 20 us transient, code forced to 10000), run as `signoff sim signoff/ldo.toml operating --corner typical,slow_cold` on the schematic. gm1 is one side of the input pair, gm2 the class-A stage, and gmf2 counts both MF2 paths through their 1:2 output mirrors, with the pull path at full gm although its coupling capacitor passes about 0.95 of n1 to the gate. The simulated crossover and phase margin are from the loop bench (Tian's method at fb) at 100 uA and 100 pF, `signoff sim signoff/ldo.toml loop --corner typical,slow_cold --at iload=100u --at cload=100p`.

| quantity | typical | slow_cold |
|---|---|---|
| gm1 (uS) | 18.2 | 19.7 |
| gm2 (uS) | 5.17 | 4.88 |
| gmf2 (uS) | 17.6 | 17.4 |
| gmf2 / gm2 | 3.41 | 3.58 |
| gm3 at 100 uA (mS) | 1.59 | 2.03 |
| GBW by hand (kHz) | 623 | 798 |
| crossover, simulated (kHz) | 759 | 688 |
| phase margin, simulated (deg) | 55.2 | 56.8 |
| C1 by hand at slow_cold (pF) | | 1.96 |
| C2 by hand at slow_cold (pF) | | 2.25 |

C1 is drawn at 1.95 pF. C2 is drawn at 2.10 pF and with the pass device's Cgd of about 70 fF gives 2.17 pF, which was the placement's value for the first estimate of gmf2 (16.7 uS). The present operating point gives 2.25 pF, 4 % more. Both capacitors exceed the capacitance of their nodes. pg carries 0.9 to 1.3 pF of gate capacitance (doc/notes/pass.md), and n1 an estimated 0.3 pF, most of it the 200 fF coupling capacitor of MF2.

## Blocks

| cell | function | idle current, typical (uA) |
|---|---|---|
| bias | mirrors the 1 uA bench current into pb and nb | 2.00 with the bench current |
| ea1 | pfet_01v8_lvt pair, 2 uA tail, mirror of four nfet_01v8_lvt units a side, eq switch n1 to ta | 1.99 |
| ea2 | class A, a load unit at n1 into a 1:1 lvt mirror, a 0.25 uA sink at g2 | 0.58 |
| mf2 | push through a load unit at n1 and a 1:2 mirror, pull through a capacitively coupled PMOS and a 1:2 NMOS mirror | 1.48 |
| trimdac | 31 unit sinks of 12.1 nA in binary groups, steered to ta or n1, plus the half unit during calibration | 0.33 |
| ccomp | C1 and C2, cap_mim_m3_1 | |
| tgate | transmission gate, 1 um devices | |
| pass | pfet_01v8, 960 um by 0.2 um, and the pg pull-up | |
| divider | res_high_po, two halves of four 0.69 by 160 um segments, two dummies, C_ff of about 40 fF | 2 |
| ctrl | kit buffers and inverters for the control lines, nand2 gate from g2 to cmp | leakage |

The idle currents are the branch currents printed by the iq bench at typical, 100 uA load, with the calibration clock stopped after ready. The total supply current less load is 8.33 uA, against the limit of 30 uA.

ea1 has no separate tb port, because with a plain mirror the n1-side load node is n1 itself, and the DAC's tb port is joined to n1 in core. mf2 takes ta for the lower plate of its coupling capacitor during calibration and needs no pb.

The n1-side devices of ea2 and MF2 are units of ea1's load, so at the balanced n1 each carries 0.25 uA and neither stage pushes the other off its bias. The pull path of MF2 is class AB for transients and class A below a few kHz, because its gate rests at a replica level through a weak-inversion tie (doc/notes/mf2_follower_headroom.md, doc/notes/mf2_pseudo_resistor.md).

## Calibration

At enable the logic is in its off state, cal high and code 10000. The pass gate is pulled to vin, both amplifier inputs sit at vref, C1 is open and MF2 is held off, so ea2 runs as a comparator into the nand2 of ctrl. trim_sar searches MSB first, eight clocks a bit with eq for the first, keeps a trial bit when cmp is low, then closes the loop and raises ready eight clocks later. With the 1 MHz clock the loop closes about 41 us after enable and vout is within 1 % of its final value about 43 us after enable at every corner.

One output LSB is about 2.7 mV at typical (two units of 12.1 nA over gm1 of 18.2 uS, doubled by the divider). The range is +-17.3 mV at the input at slow_cold (doc/notes/trimdac.md). The search rounds because of the half unit, and the errors after trim in the results table include the residual, the comparator's trip offset and the shift from calibration to regulation. The divider's mismatch is not trimmed.

A code found at -40 C is worth more at the input at 85 C, because the DAC's step is a current and gm1 falls with temperature. The pair runs in moderate inversion, so gm1 falls by 15 % from -40 to 85 C at typical (operating bench at 20.2 and 17.3 uS), not by the 35 % of weak inversion. The drift bench (peakstep/drift.py) calibrates at one end of the range, holds the code at the other, and reports the larger error of the two directions. It is a row of the project's own configuration, trim_drift, on the ten typical seeds.

## Run time

One start-up run of the whole circuit with its logic, 80 us at slow_cold, takes 4.0 s of CPU (ngspice by hand on the sign-off deck of that corner, with the sign-off init). CI makes 19 start-up runs (three nominal corners, ten typical seeds and three seeds at each other corner), one quiescent run and ten drift points of four ngspice runs each. The whole `signoff run signoff/ldo.toml` took 56 s of wall time and 5.8 minutes of CPU on 8 cores.
