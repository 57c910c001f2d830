# Trim DAC

The DAC sinks binary groups of unit currents from ta or from n1 (port tb). Each of the 31 units and the half unit is its own nfet_01v8 of 0.5 by 20 um, so each draws its own mismatch. The units copy nine diodes of the same size, which carry the 0.11 uA of a 2:1 PMOS mirror from nb.

| figure | tt, 27 C | ss, -40 C | ff, 85 C |
|---|---|---|---|
| bit 0 (nA) | 12.10 | 11.02 | 13.13 |
| bit 1 (nA) | 24.20 | 22.04 | 26.25 |
| bit 2 (nA) | 48.39 | 44.09 | 52.50 |
| bit 3 (nA) | 96.78 | 88.17 | 105.0 |
| bit 4 (nA) | 193.5 | 176.3 | 210.0 |
| all 31 units (nA) | 375.0 | 341.6 | 406.9 |
| half unit (nA) | 12.10 | 11.02 | 13.12 |

The figures are from benches/blocks/trimdac.sp with ta and tb held at 0.45 V and the supply at 1.8 V, run by hand in ngspice at each process section and temperature, nominal devices. The supply column of that run includes the bias cell. Mismatch seeds were not run on this bench. The unit steps with mismatch are seen only through the trim codes of the start-up rows.

The bench now takes the corner's supply from the sign-off tool. At slow_cold and 1.65 V `make crossings` gives 332.6 nA for all 31 units, and every bit within 0.04 % of its power of two times bit 0 (doc/crossings.md).
