# Keeper sink ratio spread by minimum devices

The first keeper built most of its gain in the NMOS mirror from minimum 0.42 by 0.15 µm units, eight in the foot and 120 in the sink, to keep the mirror node small. Over 16 seeds that mirror's ratio spread over six to one, and in the loop bench with no load and 100 pF one seed fell to −12° at typical and −23° at slow_cold. The kit multiplies an nfet_01v8's threshold mismatch by width and length factors, about four for a minimum device, so one such foot has a threshold sigma near 55 mV.

The copy now carries a 1:8 ratio in 2 by 0.3 µm PMOS units, whose mismatch has no such factor, and the NMOS mirror is 1:10 in 1.5 by 0.3 µm units, two in the foot. The keeper's current with the pass device off now spreads by 8 to 10 %, the mirror node stays at 0.13 pF, and with the present C1 and C2 the worst of 16 seeds keeps 66.4° with no load (slow_cold, 100 pF; `make loop-mc` on the schematic, doc/mismatch.md). The gain margin over those 16 seeds is not tabulated there.
