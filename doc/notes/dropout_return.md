# Return from dropout

In a sag to 1.30 V at 10 mA and slow_cold the pass device runs out of headroom: vout falls to 1.153 V, the loop's error holds n1 at its low rail (0.05 V), pg sits at 1 mV and the push pair of MF2 is off. When vin comes back at 0.35 V/us the pass device is still a closed switch, so vout follows vin up, and the loop cannot lift pg until n1 has left its rail. The landed regulator overshot by 251 mV there (supply_sag_overshoot, `signoff sim signoff/ldo.toml supply_sag --corner slow_cold --samples 0` on the cells of commit 27d01e4), against the 300 mV of the load step. pg was already within 50 mV of the level that 10 mA needs at 1.30 V, so no floor on pg could keep it nearer.

## Fix

A rise of vin drives the push pair directly. XCrise (about 1 pF) carries the rise's displacement current into the diode XMrd, four copies of it pull on node boost against one pb unit, and XMrp passes their excess from push, so the push pair adds twice that to pg. At 0.35 V/us that is about 3 uA, enough to lift pg with vin against C2 and the pull pair. At rest the copies carry their bias times four, 0.1 to 0.3 uA, which XMrs supplies in full, boost sits near vin and XMrp is off, so nothing of it reaches push. A falling vin turns the diode off and the boost does nothing. In calibration push is held at vin by XMsp, which takes what the copies draw on the ramp.

With every leaf extracted (`signoff sim signoff/ldo.toml supply_sag --corner typical,slow_cold,fast_hot --samples 0` on this tree), the overshoot at 10 mA is 147.4, 213.2 and 134.8 mV at typical, slow_cold and fast_hot, against 147.4, 251.4 and 133.4 mV before. Scratch copies of the extracted core with the devices in the netlist but not drawn gave 162 mV at slow_cold, so the drawn wiring takes some of the gain.

## Attempts

On scratch copies of the extracted core, slow_cold and 10 mA.

1. The copies straight onto push, with no rectifier: 94 mV of overshoot, but their 0.14 uA of rest current at push set vout 2.3 mV low before the sag (1.1980 against 1.2003 V), since ea1's gain to n1 is modest and the trim does not see that current.
2. A pb source at push to cancel the copies' rest current: 111 mV, still 1.1 mV low, because the copies' drain sits at push and the diode's at 0.5 V, and two long devices in series do not give half the current of one.
3. A bias of 5 nA from nb, which leaves no offset: the sag's falling edge drove rise far below its rest level, it had not recovered 20 us later, and the copies conducted only at the end of the rising edge (263 to 273 mV). The rectifier through XMrp allows the larger bias.
