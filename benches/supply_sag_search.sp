* sag of the supply to 1.40 V during the search's second bit, which runs from about 10.5 to 18.5 us
.include whole_circuit.inc

.param iload=1m cload=100p
.param vdd=1.8
.param clock_pulses=0
.param sag_at=11u edge=1u low=5u sag_to=1.4

Vsup sup 0 pwl(0 {vdd} {sag_at} {vdd} {sag_at+edge} {sag_to} {sag_at+edge+low} {sag_to} {sag_at+2*edge+low} {vdd})
Renable vin en 1k

.control
save v(vin) v(vout) v(ready) v(cal) v(sar_en) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
tran 10n 119u 0 20n
wrdata supply_sag_search_wave.txt v(vin) v(vout) v(ready) v(cal) v(sar_en) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.endc
.end
