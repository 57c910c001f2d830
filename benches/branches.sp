* branch currents of the whole regulator at 100 uA, calibration clock stopped after ready
* Probes devices inside the core, so it runs on the schematic only (make branches).
.include steady_supply.inc
.include whole_circuit.inc

.param iload=100u cload=100p
.param vdd=1.8
.param clock_pulses=55

.control
save v(vout) v(ready) i(vsup) @rload[i]
save @m.xldo.xbias.xmn0a.msky130_fd_pr__nfet_01v8[id] @m.xldo.xbias.xmn0b.msky130_fd_pr__nfet_01v8[id] @m.xldo.xbias.xmp0.msky130_fd_pr__pfet_01v8[id]
save @m.xldo.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xldo.xcore.xea1.xmt1.msky130_fd_pr__pfet_01v8[id] @m.xldo.xcore.xea1.xmt2.msky130_fd_pr__pfet_01v8[id]
save @m.xldo.xcore.xea1.xmt3.msky130_fd_pr__pfet_01v8[id] @m.xldo.xcore.xea1.xmt4.msky130_fd_pr__pfet_01v8[id] @m.xldo.xcore.xea2.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xldo.xcore.xea2.xmpo.msky130_fd_pr__pfet_01v8_lvt[id] @m.xldo.xcore.xmf2.xmpd.msky130_fd_pr__pfet_01v8_lvt[id] @m.xldo.xcore.xmf2.xmpo1.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xldo.xcore.xmf2.xmpo2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xldo.xcore.xmf2.xmq1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xldo.xcore.xmf2.xmq2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xldo.xcore.xmf2.xmq3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xldo.xcore.xmf2.xmq4.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xldo.xcore.xmf2.xmqr1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xldo.xcore.xmf2.xmqr2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xldo.xcore.xmf2.xmqr3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xldo.xcore.xmf2.xmqr4.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xldo.xcore.xmf2.xmqd.msky130_fd_pr__pfet_01v8_lvt[id] @m.xldo.xcore.xdac.xmrp1.msky130_fd_pr__pfet_01v8[id] @m.xldo.xcore.xdac.xmrp2.msky130_fd_pr__pfet_01v8[id]
save @m.xldo.xcore.xdac.xmrc.msky130_fd_pr__pfet_01v8[id]
save @m.xldo.xcore.xmf2.xmcancel1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xldo.xcore.xmf2.xmcancel2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xldo.xcore.xmf2.xmcancel3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xldo.xcore.xmf2.xmcancel4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xldo.xcore.xmf2.xmcancel5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xldo.xcore.xmf2.xmcancel6.msky130_fd_pr__pfet_01v8_lvt[id] @m.xldo.xcore.xmf2.xmcancel7.msky130_fd_pr__pfet_01v8_lvt[id] @m.xldo.xcore.xmf2.xmcancel8.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10n 80u 0 20n

* supply less load, in uA
let supply = -i(vsup)
let load = @rload[i]
meas tran supply_a avg supply from=70u to=80u
meas tran load_a avg load from=70u to=80u
meas tran ready_v find v(ready) at=70u
let iq_ua = 1e6 * (supply_a - load_a)

* branch currents, in uA
let bias_input = abs(@m.xldo.xbias.xmn0a.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xldo.xbias.xmn0b.msky130_fd_pr__nfet_01v8[id])
meas tran bias_input_a avg bias_input from=70u to=80u
let bias_pb = abs(@m.xldo.xbias.xmp0.msky130_fd_pr__pfet_01v8[id])
meas tran bias_pb_a avg bias_pb from=70u to=80u
let bias_nb = abs(@m.xldo.xbias.xmp1.msky130_fd_pr__pfet_01v8[id])
meas tran bias_nb_a avg bias_nb from=70u to=80u
let ea1_tail = abs(@m.xldo.xcore.xea1.xmt1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xldo.xcore.xea1.xmt2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xldo.xcore.xea1.xmt3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xldo.xcore.xea1.xmt4.msky130_fd_pr__pfet_01v8[id])
meas tran ea1_tail_a avg ea1_tail from=70u to=80u
let ea2_stage = abs(@m.xldo.xcore.xea2.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xldo.xcore.xea2.xmpo.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran ea2_stage_a avg ea2_stage from=70u to=80u
let mf2_push = abs(@m.xldo.xcore.xmf2.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xldo.xcore.xmf2.xmpo1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xldo.xcore.xmf2.xmpo2.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran mf2_push_a avg mf2_push from=70u to=80u
let mf2_pull = abs(@m.xldo.xcore.xmf2.xmq1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xldo.xcore.xmf2.xmq2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xldo.xcore.xmf2.xmq3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xldo.xcore.xmf2.xmq4.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran mf2_pull_a avg mf2_pull from=70u to=80u
let mf2_rest = abs(@m.xldo.xcore.xmf2.xmqr1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xldo.xcore.xmf2.xmqr2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xldo.xcore.xmf2.xmqr3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xldo.xcore.xmf2.xmqr4.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xldo.xcore.xmf2.xmqd.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran mf2_rest_a avg mf2_rest from=70u to=80u
let dac = abs(@m.xldo.xcore.xdac.xmrp1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xldo.xcore.xdac.xmrp2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xldo.xcore.xdac.xmrc.msky130_fd_pr__pfet_01v8[id])
meas tran dac_a avg dac from=70u to=80u
let cancel = abs(@m.xldo.xcore.xmf2.xmcancel1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xldo.xcore.xmf2.xmcancel2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xldo.xcore.xmf2.xmcancel3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xldo.xcore.xmf2.xmcancel4.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xldo.xcore.xmf2.xmcancel5.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xldo.xcore.xmf2.xmcancel6.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xldo.xcore.xmf2.xmcancel7.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xldo.xcore.xmf2.xmcancel8.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran cancel_a avg cancel from=70u to=80u
let bias_ua = 1e6 * (bias_input_a + bias_pb_a + bias_nb_a)
let ea1_ua = 1e6 * ea1_tail_a
let ea2_ua = 1e6 * ea2_stage_a
let mf2_ua = 1e6 * (mf2_push_a + mf2_pull_a + mf2_rest_a)
let dac_ua = 1e6 * dac_a
let cancel_ua = 1e6 * cancel_a
print iq_ua bias_ua ea1_ua ea2_ua mf2_ua dac_ua cancel_ua ready_v
.endc
.end
