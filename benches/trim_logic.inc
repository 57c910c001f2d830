* trim_sar through d_cosim, between xspice bridges
.subckt trim_logic vin vss clk en cmp cal eq trim0 trim1 trim2 trim3 trim4 ready

* inputs
Asense [%vd(clk vss) %vd(en vss) %vd(cmp vss)] [clk_d en_d cmp_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* logic
* The wrapper sends the off state as all zeros, because d_cosim holds every output low through
* the operating point. The ~ marks turn !cal and trim4 ^ 1 back into cal and trim4.
Asearch [cmp_d en_d clk_d] [ready_d eq_d ~cal_d ~trim4_d trim3_d trim2_d trim1_d trim0_d] search
.model search d_cosim simulation="$ROOT/build/logic/trim_sar_cosim.so" delay=1n

* outputs, for kit-cell inputs only
Adrive [cal_d eq_d trim0_d trim1_d trim2_d trim3_d trim4_d ready_d]
+ [%vd(cal vss) %vd(eq vss) %vd(trim0 vss) %vd(trim1 vss) %vd(trim2 vss) %vd(trim3 vss)
+ %vd(trim4 vss) %vd(ready vss)] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.ends trim_logic
