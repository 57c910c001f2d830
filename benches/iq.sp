* quiescent current of the whole regulator at 100 uA, calibration clock stopped after ready
.include steady_supply.inc
.include whole_circuit.inc

* 55 clock pulses, stopped after ready at about 51 us
.param iload=100u cload=100p
.param vdd=1.8
.param clock_pulses=55

.control
save v(vout) v(ready) v(clk) i(vsup) @rload[i]
tran 10n 80u 0 20n

* supply less load, in uA
let supply = -i(vsup)
let load = @rload[i]
meas tran supply_a avg supply from=70u to=80u
meas tran load_a avg load from=70u to=80u
meas tran ready_v find v(ready) at=70u
meas tran clock_pp pp v(clk) from=60u to=80u
let iq_ua = 1e6 * (supply_a - load_a)
print iq_ua ready_v clock_pp
.endc
.end
