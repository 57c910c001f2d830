* load step of 10 uA from iload, for the ring of the loop
.include forced_ldo.inc

.param iload=0 cload=100p
.param vdd=1.8
.param delta=10u edge=20n step_at=2u stop=22u

Vsup sup 0 {vdd}
Rsup sup vin 0.1
Vrefs refs 0 0.6
Rref refs vref 10k
Ibias vin ibias 1u

Xldo vin 0 vout vref ibias fb fb forced_ldo

* a 20 ns edge, far shorter than the ring's period of about 1 us, so that the step excites the ring in full
Iload vout 0 pwl(0 {iload} {step_at} {iload} {step_at+edge} {iload+delta} {stop} {iload+delta})
Cload vout 0 {cload}

.control
save v(vout)
tran 2n 22u 0 2n
wrdata ring_vout.txt v(vout)
.endc
.end
