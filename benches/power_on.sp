* power-on of the whole regulator with its logic from a supply ramp, en tied to vin
.include whole_circuit.inc

.param iload=1m cload=100p
.param vdd=1.8
.param clock_pulses=0
.param ramp_at=1u ramp=20u

* supply from 0 V, en through its resistor from vin
Vsup sup 0 pwl(0 0 {ramp_at} 0 {ramp_at+ramp} {vdd})
Renable vin en 1k

.control
save v(vout) v(ready) v(cal) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
tran 10n 121u 0 20n
wrdata power_on_wave.txt v(vout) v(ready) v(cal) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.endc
.end
