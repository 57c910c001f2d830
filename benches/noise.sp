* output noise from 100 Hz to 1 MHz, an estimate from .noise
.include forced_ldo.inc

.param iload=1m cload=100p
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
option sparse
noise v(vout) vsup dec 20 100 1meg
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
let vout_uvrms = 1e6 * onoise_total
print vout_uvrms
.endc
.end
