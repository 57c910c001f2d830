* on-resistance of a transmission gate across the levels it passes, and its leakage when open
.include ../../cells/tgate.spice

Vsup sup 0 {vdd}
Rsup sup vin 0.1

* control lines through the drivers' output resistance
Von on_source 0 {vdd}
Ron_line on_source on 1k
Voff off_source 0 0
Roff_line off_source on_b 1k

* closed gate, 10 mV across it at the swept level
Vlevel a 0 0.6
Vacross a b_source 10m
Rsense b_source b 1
Xclosed b_source a on on_b vin 0 tgate

* open gates, the whole supply across one, and vref against a discharged fb as in calibration
Vfar far 0 {vdd}
Xopen far near on_b on vin 0 tgate
Vnear near 0 0
Vinput input 0 0.6
Xinput input fb on_b on vin 0 tgate
Vfb fb 0 0

.csparam sweep_stop={vdd - 0.02}

.control
dc Vlevel 0.01 $&sweep_stop 0.01
let ron_kohm = 1e-3 * 0.01 / abs(i(vacross))
meas dc ron_fb_kohm find ron_kohm at=0.6
meas dc ron_max_kohm max ron_kohm from=0.3 to=1.5
meas dc ron_rail_kohm max ron_kohm
meas dc leakage_a max i(vnear)
meas dc input_leakage_a max i(vfb)
let leakage_pa = 1e12 * abs(leakage_a)
let input_leakage_pa = 1e12 * abs(input_leakage_a)
print ron_fb_kohm ron_max_kohm ron_rail_kohm leakage_pa input_leakage_pa
.endc
.end
