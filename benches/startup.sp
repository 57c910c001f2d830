* enable, calibration and start-up of the whole regulator with its logic
.include steady_supply.inc
.include whole_circuit.inc

.param iload=1m cload=100p
.param vdd=1.8
.param clock_pulses=0

.control
save v(vout) v(ready) v(cal) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
tran 10n 80u 0 20n
wrdata startup_wave.txt v(vout) v(ready) v(cal) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.endc
.end
