* divider ratio, current and flatness into the amplifier's input
.include ../../cells/divider.spice
.include ../../cells/tgate.spice

Vsup vin 0 {vdd}
Vout vout 0 dc 1.2 ac 1
Xdiv vout fb 0 divider

* input switch closed, into both devices of the pair's input side
Von on 0 {vdd}
Xsfb fb inp on 0 vin 0 tgate
XMa1 tail_a inp tail_a vin sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMa2 tail_a inp tail_a vin sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vtail tail_a 0 0.95

.control
op
let ratio = v(fb) / v(vout)
let ratio_error_pct = 100 * (ratio - 0.5) / 0.5
let current_ua = -1e6 * i(vout)
print ratio ratio_error_pct current_ua
ac dec 10 1k 10meg
meas ac low_ratio find vm(fb) at=1k
meas ac high_ratio find vm(fb) at=1meg
meas ac high_phase find vp(fb) at=1meg
let flatness_pct = 100 * (high_ratio - low_ratio) / low_ratio
let phase_1meg_deg = 180 / pi * high_phase
print flatness_pct phase_1meg_deg
.endc
.end
