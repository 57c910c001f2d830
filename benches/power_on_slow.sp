* power-on from a slow supply ramp with en tied to vin, after a start-up of the same seed from a steady supply
.include whole_circuit.inc

.param iload=1m cload=100p
.param vdd=1.8
.param clock_pulses=0

* the ramp crosses the monitor's thresholds at 1 mV/us
.param knee=1.45 knee_at=20u slope=1k
.param ramp_end={knee_at + (vdd - knee) / slope}

* steady first, the ramp after alterparam
.param start=1 bend=1
Vsup sup 0 pwl(0 {start * vdd} {knee_at} {bend * vdd + (1 - bend) * knee} {ramp_end} {vdd})
Renable vin en 1k

.control
save v(vout) v(ready) v(cal) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(sup)
tran 10n 80u 0 20n
wrdata power_on_steady_wave.txt v(vout) v(ready) v(cal) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)

* the ramp's end from the corner's supply, 100 us after it and one more for the window
let supply = v(sup)[length(v(sup)) - 1]
let stop = 20e-6 + (supply - 1.45) / 1e3 + 101e-6
alterparam start=0
alterparam bend=0
reset
tran 10n $&stop 0 20n
wrdata power_on_slow_wave.txt v(vout) v(ready) v(cal) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.endc
.end
