* sag of the supply to 1.30 V for 20 us with 1 us edges, code held, resistive load
.include forced_ldo.inc

.param iload=1m cload=100p
.param vdd=1.8
.param sag_at=10u edge=1u low=20u sag_to=1.3

Vsup sup 0 pwl(0 {vdd} {sag_at} {vdd} {sag_at+edge} {sag_to} {sag_at+edge+low} {sag_to} {sag_at+2*edge+low} {vdd})
Rsup sup vin 0.1
Vrefs refs 0 0.6
Rref refs vref 10k
Ibias vin ibias 1u

Xldo vin 0 vout vref ibias fb fb forced_ldo

* the logic's load, which falls with vout in dropout
Rload vout 0 {1.2/iload}
Cload vout 0 {cload}

.control
save v(vout)
tran 10n 62u 0 10n
wrdata supply_sag_vout.txt v(vout)
.endc
.end
