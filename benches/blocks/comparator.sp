* ea1 and ea2 as the calibration comparator, trip point and 1 mV decisions
.include ../../cells/bias.spice
.include ../../cells/ea1.spice
.include ../../cells/ea2.spice
.include ../../cells/mf2.spice
.include ../../cells/trimdac.spice
.include ../../cells/tgate.spice
.include ../../cells/ctrl.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8

Vsup sup 0 {vdd}
Rsup sup vin 0.1
Ibias vin ibias 1u
Xbias vin 0 ibias pb nb bias

* inputs, vd on inp only
Vref ref_source 0 0.6
Vd plus_source ref_source pwl(0 1m 8u 1m 8.02u -1m)
Rinn ref_source inn 10k
Rinp plus_source inp 10k

* cal high, code 10000, eq for the first microsecond of each 8 us bit
Vlow low 0 0
Vhigh high 0 {vdd}
Veq eq_source 0 pulse(0 {vdd} 0 20n 20n 980n 8u)
Rcal high cal_in 1k
Req eq_source eq_in 1k
Rt0 low t0_in 1k
Rt1 low t1_in 1k
Rt2 low t2_in 1k
Rt3 low t3_in 1k
Rt4 high t4_in 1k
Xctrl vin 0 cal_in eq_in t0_in t1_in t2_in t3_in t4_in g2 cmp cal cal_b eq_i eq_b
+ trim0 trim1 trim2 trim3 trim4 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 vin vin sar_en ctrl

* comparator, with the loads that core puts on n1, ta and g2 in calibration
Xea1 vin 0 inp inn n1 ta pb eq_i eq_b ea1
Xdac vin 0 trim0 trim1 trim2 trim3 trim4 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 cal ta n1 nb trimdac
Xea2 vin 0 n1 g2 nb ea2
Xmf2 vin 0 n1 ta vin cal cal_b nb mf2 $ pg held at vin by the pass pull-up in calibration
Xsg2 g2 vin cal_b cal vin 0 tgate
Cwn1 n1 0 5f
Cwta ta 0 3f
Cwg2 g2 0 5f

* one flop input of trim_sar
Ccmp cmp 0 2f

.control
save v(sup) v(eq_i) v(g2) v(cmp)
save @m.xea1.xmt1.msky130_fd_pr__pfet_01v8[id] @m.xea1.xmt2.msky130_fd_pr__pfet_01v8[id]
save @m.xea1.xmt3.msky130_fd_pr__pfet_01v8[id] @m.xea1.xmt4.msky130_fd_pr__pfet_01v8[id]
save @m.xea2.xmpd.msky130_fd_pr__pfet_01v8_lvt[id] @m.xea2.xmpo.msky130_fd_pr__pfet_01v8_lvt[id]

* two bits, +1 mV then -1 mV
tran 10n 16u
let half = v(sup)[0] / 2
set half = "$&half"
meas tran eq_g2_v find v(g2) at=0.95u
meas tran plus_g2_v find v(g2) at=7.95u
meas tran plus_cmp_v find v(cmp) at=7.95u
meas tran minus_g2_v find v(g2) at=15.95u
meas tran minus_cmp_v find v(cmp) at=15.95u

* decision time, the last change of side of cmp after eq falls
* It is zero when cmp already sits on its final side as eq opens, so only the bit that leaves the rest level of g2 is timed.
meas tran plus_open_s when v(eq_i)=$half fall=1
meas tran minus_open_s when v(eq_i)=$half fall=2
let above = pos(v(cmp) - half)
let points = length(time)
let later = time[1,points-1]
let flips = abs(above[1,points-1] - above[0,points-2])
let plus_last = vecmax(later * flips * pos(8u - later))
let minus_last = vecmax(later * flips * pos(later - 8u))
let plus_decision_us = 0.5e6 * (plus_last - plus_open_s + abs(plus_last - plus_open_s))
let minus_decision_us = 0.5e6 * (minus_last - minus_open_s + abs(minus_last - minus_open_s))

* branch currents
let tail = abs(@m.xea1.xmt1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xea1.xmt2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xea1.xmt3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xea1.xmt4.msky130_fd_pr__pfet_01v8[id])
let stage = abs(@m.xea2.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xea2.xmpo.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran tail_a avg tail from=0 to=16u
meas tran plus_stage_a avg stage from=7u to=8u
meas tran minus_stage_a avg stage from=15u to=16u
let ea1_tail_ua = 1e6 * tail_a
let plus_ea2_ua = 1e6 * plus_stage_a
let minus_ea2_ua = 1e6 * minus_stage_a
print eq_g2_v plus_g2_v plus_cmp_v plus_decision_us minus_g2_v minus_cmp_v minus_decision_us
print ea1_tail_ua plus_ea2_ua minus_ea2_ua

* trip point, coarse then fine, eq low
dc Vd -20m 20m 0.5m
meas dc coarse_trip_v when v(g2)=$half
let fine_low = coarse_trip_v - 0.5m
let fine_high = coarse_trip_v + 0.5m
dc Vd $&fine_low $&fine_high 5u
meas dc trip_v when v(g2)=$half
let trip_mv = 1e3 * trip_v
print trip_mv
.endc

.end
