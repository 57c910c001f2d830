* loop gain of the regulator by Tian's method at fb
.include forced_ldo.inc

.param iload=1m cload=100p
.param vdd=1.8

Vsup sup 0 {vdd}
Rsup sup vin 0.1
Vrefs refs 0 0.6
Rref refs vref 10k
Ibias vin ibias 1u

Xldo vin 0 vout vref ibias fbdiv fbamp forced_ldo

* probe between the divider and the amplifier input
Vprobe fbamp fbdiv dc 0 ac 1
Iprobe 0 fbdiv dc 0 ac 0

Iload vout 0 {iload}
Cload vout 0 {cload}

.control
op
print v(vout)
let supply_ua = -1e6*i(vsup)
print supply_ua
ac dec 40 1 1g
wrdata loop_voltage.txt v(fbdiv) v(fbamp)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g
wrdata loop_current.txt i(vprobe)
.endc
.end
