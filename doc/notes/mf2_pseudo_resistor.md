# MF2 rest level lost to gmin

q was first tied to its rest level qr by a pfet_01v8 with its gate on qr, a leakage pseudo-resistor. The operating point put q at 1.71 V with qr at 1.39 V at typical, so the pull path was off. The device conducts far less than the 1e-12 S that ngspice places across every junction, and its conductance moves by decades over temperature.

The tie is now a pfet_01v8_lvt of 0.42 by 20 um in weak inversion, whose gate drive comes from a diode carrying about 28 nA from nb. An operating-point run of mf2 alone at typical, with 100 pA forced into q, gives 213 MOhm, so the corner with the 200 fF capacitor is near 4 kHz, and it scales with the bias current rather than with leakage. The next operating point put q within 1 mV of qr.
