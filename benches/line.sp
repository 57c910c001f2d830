* output shift at 10 mA between vin at the corner supply and at 1.8 V
.include forced_ldo.inc

.param iload=10m cload=100p
.param vdd=1.65

Vsup sup 0 {vdd}
Rsup sup vin 0.1
Vrefs refs 0 0.6
Rref refs vref 10k
Ibias vin ibias 1u

Xldo vin 0 vout vref ibias fb fb forced_ldo

Iload vout 0 {iload}
Cload vout 0 {cload}

.control
op
let vout_low = v(vout)
let pg_low = v(xldo.pg)
alter vsup dc = 1.8
op
let vout_nominal = v(vout)
let vout_low = op1.vout_low
let pg_low = op1.pg_low
let shift_pct = 100 * abs(vout_low - vout_nominal) / vout_nominal
print vout_low pg_low vout_nominal shift_pct
.endc
.end
