# MF2 pull path out of headroom at slow_cold

The first pull path of MF2 was a pfet_01v8_lvt with its gate on n1 and its source held by an nfet_01v8_lvt follower, whose gate came from a replica stack on the balanced n1 level. The stack needs n1 plus a PMOS source-gate drop plus an NMOS gate-source drop with body effect. A bias run of that stack at 0.25 uA gave 1.93 V at ss, -40 C, against a 1.65 V supply, and 1.67 V even with the follower's body tied to its source.

The pull path now takes n1 through a 200 fF MIM capacitor onto the gate q of a PMOS whose source is vin. q rests at the level of a diode replica (qr), so the idle pull current is a copy of the replica, while a fast fall of n1 turns the PMOS hard on. The stage is class AB for transients and class A below a few kHz.
