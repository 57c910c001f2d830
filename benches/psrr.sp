* supply rejection at 10 mA
.include forced_ldo.inc

.param iload=10m cload=100p
.param vdd=1.8

Vsup sup 0 dc {vdd} ac 1
Rsup sup vin 0.1
Vrefs refs 0 0.6
Rref refs vref 10k
Ibias vin ibias 1u

Xldo vin 0 vout vref ibias fb fb forced_ldo

Iload vout 0 {iload}
Cload vout 0 {cload}

.control
ac dec 20 1k 10meg
wrdata psrr_curve.txt vdb(vout)
meas ac supply_gain find vdb(vout) at=100k
let psrr_db = -supply_gain
print psrr_db
.endc
.end
