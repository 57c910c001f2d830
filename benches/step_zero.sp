* load step from iload down to no load with a 500 ns edge
.include forced_ldo.inc

.param iload=5m cload=100p
.param vdd=1.8
.param edge=500n fall_at=2u stop=40u

Vsup sup 0 {vdd}
Rsup sup vin 0.1
Vrefs refs 0 0.6
Rref refs vref 10k
Ibias vin ibias 1u

Xldo vin 0 vout vref ibias fb fb forced_ldo

Iload vout 0 pwl(0 {iload} {fall_at} {iload} {fall_at+edge} 0 {stop} 0)
Cload vout 0 {cload}

.control
save v(vout)
tran 2n 40u 0 2n
wrdata step_zero_vout.txt v(vout)
.endc
.end
