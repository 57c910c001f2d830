* sag of the supply below the monitor's falling threshold with the code held and the clock running
.include whole_circuit.inc

.param iload=1m cload=100p
.param vdd=1.8
.param clock_pulses=0
.param sag_at=70u edge=1u low=20u sag_to=0.8

Vsup sup 0 pwl(0 {vdd} {sag_at} {vdd} {sag_at+edge} {sag_to} {sag_at+edge+low} {sag_to} {sag_at+2*edge+low} {vdd})
Renable vin en 1k

.control
save v(vin) v(vout) v(ready) v(cal) v(sar_en) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
tran 10n 193u 0 20n
wrdata supply_sag_deep_wave.txt v(vin) v(vout) v(ready) v(cal) v(sar_en) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.endc
.end
