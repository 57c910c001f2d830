* regulator with its code forced to 10000 and the loop closed, for the benches that need no calibration
* fbdiv and fbamp are the divider output and the amplifier input, joined by the deck or split by a probe
.include ../cells/bias.spice
.include ../cells/core.spice
.include ../cells/pass.spice
.include ../cells/keeper.spice
.include ../cells/divider.spice
.include ../cells/ctrl.spice
.include ../cells/monitor.spice

.subckt forced_ldo vin vss vout vref ibias fbdiv fbamp

* logic levels of a held code 10000 with cal low
Vlow low vss 0
Vhigh high vss {vdd}
Rcal low cal_in 1k
Req low eq_in 1k
Rt0 low t0_in 1k
Rt1 low t1_in 1k
Rt2 low t2_in 1k
Rt3 low t3_in 1k
Rt4 high t4_in 1k

Xbias vin vss ibias pb nb bias
Xctrl vin vss cal_in eq_in t0_in t1_in t2_in t3_in t4_in g2 cmp cal cal_b eq eq_b
+ tr0 tr1 tr2 tr3 tr4 trb0 trb1 trb2 trb3 trb4 high good sar_en ctrl
Xcore vin vss vref fbamp vout pg g2 pb nb cal cal_b eq eq_b tr0 tr1 tr2 tr3 tr4 trb0 trb1 trb2 trb3 trb4 core
Xpass vin_array pg vout_array cal_b sense pass
Xkeeper vin vss sense vout nb keeper
Xdiv vout fbdiv vss divider
Xmon vin vss vref nb cal_b good monitor

* pass array's straps and diffusion contacts, by hand at the kit's high resistance corner,
* since the leaf's extraction holds capacitance only
Rstrap_vin vin vin_array 0.6
Rstrap_vout vout_array vout 0.61

* estimated wire loads, as in ldo
Cwfb fbdiv vss 5f
Cwvout vout vss 50f

.ends forced_ldo
