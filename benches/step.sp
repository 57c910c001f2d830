* load step between 100 uA and 10 mA with 500 ns edges
.include forced_ldo.inc

.param cload=100p
.param vdd=1.8
.param light=100u heavy=10m edge=500n rise_at=5u fall_at=25u stop=45u

Vsup sup 0 {vdd}
Rsup sup vin 0.1
Vrefs refs 0 0.6
Rref refs vref 10k
Ibias vin ibias 1u

Xldo vin 0 vout vref ibias fb fb forced_ldo

Iload vout 0 pwl(0 {light} {rise_at} {light} {rise_at+edge} {heavy} {fall_at} {heavy} {fall_at+edge} {light} {stop} {light})
Cload vout 0 {cload}

.control
save v(vout)
tran 2n 45u 0 2n
wrdata step_vout.txt v(vout)
.endc
.end
