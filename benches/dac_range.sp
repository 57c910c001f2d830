* the trim DAC's range at the input: the core in regulation (cal low) with its loop open, fed from
* the bias cell, pg loaded by the pass device's gate, fb swept for the trip point at codes 0 and 31
.include ../cells/bias.spice
.include ../cells/core.spice
.include ../cells/pass.spice

Vsup sup 0 {vdd}
Rsup sup vin 0.1
Ibias vin ibias 1u
Xbias vin 0 ibias pb nb bias

* inputs through the divider's source impedance, about 100 kOhm
Vref vref_source 0 0.6
Vfb fb_source 0 0.6
Rref vref_source vref 100k
Rfb fb_source fb 100k

* cal and eq low, the code's lines through 1 kOhm, one source for the five bits and one for their complements
Vlow low 0 0
Vhigh high 0 {vdd}
Rcal low cal 1k
Rcalb high cal_b 1k
Req low eq 1k
Reqb high eq_b 1k
Vcode code 0 0
Vcodeb code_b 0 {vdd}
Rt0 code trim0 1k
Rt1 code trim1 1k
Rt2 code trim2 1k
Rt3 code trim3 1k
Rt4 code trim4 1k
Rb0 code_b trim_b0 1k
Rb1 code_b trim_b1 1k
Rb2 code_b trim_b2 1k
Rb3 code_b trim_b3 1k
Rb4 code_b trim_b4 1k

Xcore vin 0 vref fb vout pg g2 pb nb cal cal_b eq eq_b trim0 trim1 trim2 trim3 trim4
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 core
Xpass vin pg vout cal_b vin pass
* the readout logic's idle current at 1.2 V
Rload vout 0 12k

.csparam high_level={vdd}

.control
save v(pg) v(fb) v(vref)
let half_level = $&high_level / 2
set half = "$&half_level"

* code 0, every unit on ta
dc vfb 0.56 0.64 0.1m
meas dc trip0 when v(pg)=$half rise=1
let trip0_mv = 1000 * (trip0 - 0.6)
echo "trip0_mv = $&trip0_mv"
set trip0_mv = "$&trip0_mv"

* code 31, every unit on n1
alter vcode dc = $&high_level
alter vcodeb dc = 0
dc vfb 0.56 0.64 0.1m
meas dc trip31 when v(pg)=$half rise=1
let trip31_mv = 1000 * (trip31 - 0.6)
echo "trip31_mv = $&trip31_mv"

* the range either side of the middle code's trip point
let range_mv = abs(trip31_mv - $trip0_mv) / 2
echo "range_mv = $&range_mv"
.endc
.end
