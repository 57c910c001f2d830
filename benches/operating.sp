* operating point of the loop devices, taken at the end of a transient, for the butterworth table
.include forced_ldo.inc

.param iload=100u cload=100p
.param vdd=1.8

Vsup sup 0 {vdd}
Rsup sup vin 0.1
Vrefs refs 0 0.6
Rref refs vref 10k
Ibias vin ibias 1u

Xldo vin 0 vout vref ibias fb fb forced_ldo

Iload vout 0 {iload}
Cload vout 0 {cload}

.control
save v(vout)
save @m.xldo.xcore.xea1.xma1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xldo.xcore.xea1.xma2.msky130_fd_pr__pfet_01v8_lvt[gm]
save @m.xldo.xcore.xea2.xmcs.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xldo.xcore.xmf2.xmi.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xldo.xcore.xmf2.xmq1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xldo.xcore.xmf2.xmq2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xldo.xcore.xmf2.xmq3.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xldo.xcore.xmf2.xmq4.msky130_fd_pr__pfet_01v8_lvt[gm]
save @m.xldo.xpass.xmpass.msky130_fd_pr__pfet_01v8[gm] @m.xldo.xpass.xmsense.msky130_fd_pr__pfet_01v8[gm]
tran 10n 20u
meas tran gm_a1 find @m.xldo.xcore.xea1.xma1.msky130_fd_pr__pfet_01v8_lvt[gm] at=20u
meas tran gm_a2 find @m.xldo.xcore.xea1.xma2.msky130_fd_pr__pfet_01v8_lvt[gm] at=20u
meas tran gm_cs find @m.xldo.xcore.xea2.xmcs.msky130_fd_pr__nfet_01v8_lvt[gm] at=20u
meas tran gm_push find @m.xldo.xcore.xmf2.xmi.msky130_fd_pr__nfet_01v8_lvt[gm] at=20u
meas tran gm_pull1 find @m.xldo.xcore.xmf2.xmq1.msky130_fd_pr__pfet_01v8_lvt[gm] at=20u
meas tran gm_pull2 find @m.xldo.xcore.xmf2.xmq2.msky130_fd_pr__pfet_01v8_lvt[gm] at=20u
meas tran gm_pull3 find @m.xldo.xcore.xmf2.xmq3.msky130_fd_pr__pfet_01v8_lvt[gm] at=20u
meas tran gm_pull4 find @m.xldo.xcore.xmf2.xmq4.msky130_fd_pr__pfet_01v8_lvt[gm] at=20u
meas tran gm_pass find @m.xldo.xpass.xmpass.msky130_fd_pr__pfet_01v8[gm] at=20u
meas tran gm_sense find @m.xldo.xpass.xmsense.msky130_fd_pr__pfet_01v8[gm] at=20u

* gm1 is one side of the pair, gm2 the class-a stage, gmf2 both mf2 paths through their 1:2 mirrors
let gm1_us = 1e6 * (gm_a1 + gm_a2)
let gm2_us = 1e6 * gm_cs
let gmf2_us = 1e6 * 2 * (gm_push + gm_pull1 + gm_pull2 + gm_pull3 + gm_pull4)
* the keeper adds k times the sense finger's gm to the pass device's while it is on, below its threshold
let gm3_ms = 1e3 * gm_pass
let gm_sense_us = 1e6 * gm_sense
print gm1_us gm2_us gmf2_us gm3_ms gm_sense_us
.endc
.end
