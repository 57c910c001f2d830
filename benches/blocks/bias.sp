* bias mirror outputs into the copies that the core makes of pb and nb
.include ../../cells/bias.spice

Vsup sup 0 {vdd}
Rsup sup vin 0.1
Ibias vin ibias 1u
Xbias vin 0 ibias pb nb bias

* ea1 tail, four pb units into the pair's source
XMt1 tail pb vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2 tail pb vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt3 tail pb vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt4 tail pb vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtail tail 0 0.95

* nb sinks, the ea2 class-a sink at the pg level and the dac reference at its diode
XMsk g2 nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vg2 g2 0 0.7
XMr ref nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vref ref 0 1.0

.control
save v(pb) v(nb) v(ibias) v(vin) i(vtail) i(vg2) i(vref) i(vsup)
tran 10n 5u
meas tran pb_v find v(pb) at=5u
meas tran nb_v find v(nb) at=5u
meas tran ibias_v find v(ibias) at=5u
meas tran vin_v find v(vin) at=5u
meas tran tail_a find i(vtail) at=5u
meas tran sink_a find i(vg2) at=5u
meas tran dac_ref_a find i(vref) at=5u
meas tran supply_a find i(vsup) at=5u
let tail_ua = 1e6 * tail_a
let sink_ua = -1e6 * sink_a
let dac_ref_ua = -1e6 * dac_ref_a
let bias_ua = -1e6 * supply_a - tail_ua
let pb_headroom_v = vin_v - pb_v
print tail_ua sink_ua dac_ref_ua bias_ua pb_v nb_v ibias_v pb_headroom_v
.endc
.end
