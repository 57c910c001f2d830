* mf2 idle and step currents into the pass gate
.include ../../cells/bias.spice
.include ../../cells/mf2.spice
.include ../../cells/pass.spice
.include ../../cells/tgate.spice

* supply and bias
Vsup vsup 0 {vdd}
Rsup vsup vin 0.1
Ibias vin ibias 1u
Xbias vin 0 ibias pb nb bias

* balanced n1, two ea1 load units at their 0.25 uA each
XMtail ta pb vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMla1 ta ta 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMla2 ta ta 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* n1 steps of 100 mV, then to about ea1's own rails, in regulation and while calibrating
* The rail swings take 0.5 us, near the slew of ea1's 1 uA into n1.
Vstep n1step ta pwl(0 0 5u 0 5.05u -0.1 6u -0.1 6.05u 0 12u 0 12.05u 0.1 13u 0.1 13.05u 0
+ 14u 0 14.5u -0.4 15.5u -0.4 16u 0 16.5u 0 17u 0.6 18u 0.6 18.5u 0
+ 23u 0 23.5u 0.7 26u 0.7 26.5u -0.4)
Rn1 n1step n1 100k

* calibration raised at 20 us
Vcal cal_drive 0 pwl(0 0 20u 0 20.05u {vdd})
Vcal_b cal_b_drive 0 pwl(0 {vdd} 20u {vdd} 20.05u 0)
Rcal cal_drive cal 1k
Rcal_b cal_b_drive cal_b 1k

Xmf2 vin 0 n1 ta pg_drive cal cal_b pb nb mf2
Vdrive pg_drive pg 0

* pass gate with vout held
Vout vout 0 1.2
Xpass vin pg vout cal_b vin pass

* pg servo
* The integrator sets pg where the pass device carries 100 uA at each corner, and its 1 uF keeps
* it far too slow to move during the steps. The hold opens in calibration, so that only the pull-up
* and the pass gate load pg there.
Fservo 0 pg_hold Vout 1
Iservo pg_hold 0 100u
Cservo pg_hold 0 1u
Rhold pg_hold pg_held 1meg
Xhold pg_held pg cal_b cal vin 0 tgate

.control
save i(vdrive) i(vout) v(pg) v(vin) v(xmf2.push) @m.xmf2.xmi.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xmf2.xmpo1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xmf2.xmpo2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xmf2.xmno1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xmf2.xmno2.msky130_fd_pr__nfet_01v8_lvt[id]
tran 5n 30u 0 10n

let push_ua = 1e6*abs(@m.xmf2.xmpo1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xmf2.xmpo2.msky130_fd_pr__pfet_01v8_lvt[id])
let pull_ua = 1e6*abs(@m.xmf2.xmno1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xmf2.xmno2.msky130_fd_pr__nfet_01v8_lvt[id])
let load_ua = 1e6*i(vout)
let source_ua = 1e6*i(vdrive)
let sink_ua = -1e6*i(vdrive)
let held_pa = 1e12*abs(i(vdrive))
let push_vsg = v(vin) - v(xmf2.push)
let replica_ua = 1e6*abs(@m.xmf2.xmi.msky130_fd_pr__nfet_01v8_lvt[id])

* idle in regulation
meas tran push_idle_ua avg push_ua from=3u to=5u
meas tran pull_idle_ua avg pull_ua from=3u to=5u
meas tran pg_idle_v avg v(pg) from=3u to=5u
meas tran load_idle_ua avg load_ua from=3u to=5u

* steps of n1
meas tran sink_peak_ua max sink_ua from=5u to=6u
meas tran source_peak_ua max source_ua from=12u to=13u
meas tran sink_rail_ua max sink_ua from=14u to=16u
meas tran source_rail_ua max source_ua from=16.5u to=18.5u

* held off while calibrating
meas tran cal_high_pa max held_pa from=24u to=26u
meas tran cal_low_pa max held_pa from=27u to=30u
meas tran cal_push_vsg_v max push_vsg from=24u to=26u
meas tran cal_replica_ua max replica_ua from=24u to=30u

* class ab, a step of 100 mV against the idle current of its path
let source_ratio = source_peak_ua / push_idle_ua
let sink_ratio = sink_peak_ua / pull_idle_ua
print source_ratio sink_ratio
.endc

.end
