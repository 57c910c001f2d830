* trim_sar through d_cosim, between xspice bridges
.subckt trim_logic vin vss clk en cmp cal eq trim0 trim1 trim2 trim3 trim4 ready

* inputs
* The logic runs on vin, so each input is read as a fraction of vin and switches at one half of it. The floor
* of 0.1 V in the divisor holds every input low while vin is near 0 V.
Bclk clk_level 0 v = v(clk, vss) / max(v(vin, vss), 0.1)
Ben en_level 0 v = v(en, vss) / max(v(vin, vss), 0.1)
Bcmp cmp_level 0 v = v(cmp, vss) / max(v(vin, vss), 0.1)
Asense [%v(clk_level) %v(en_level) %v(cmp_level)] [clk_d en_d cmp_d] sense
.model sense adc_bridge in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n

* logic
* The wrapper sends the off state as all zeros, because d_cosim holds every output low through
* the operating point. The ~ marks turn !cal and trim4 ^ 1 back into cal and trim4.
Asearch [cmp_d en_d clk_d] [ready_d eq_d ~cal_d ~trim4_d trim3_d trim2_d trim1_d trim0_d] search
.model search d_cosim simulation="$ROOT/build/logic/trim_sar_cosim.so" delay=1n

* outputs, for kit-cell inputs only, swinging to vin
Adrive [cal_d eq_d trim0_d trim1_d trim2_d trim3_d trim4_d ready_d]
+ [%v(cal_level) %v(eq_level) %v(trim0_level) %v(trim1_level) %v(trim2_level) %v(trim3_level)
+ %v(trim4_level) %v(ready_level)] drive
.model drive dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
Bcal cal vss v = v(cal_level) * v(vin, vss)
Beq eq vss v = v(eq_level) * v(vin, vss)
Btrim0 trim0 vss v = v(trim0_level) * v(vin, vss)
Btrim1 trim1 vss v = v(trim1_level) * v(vin, vss)
Btrim2 trim2 vss v = v(trim2_level) * v(vin, vss)
Btrim3 trim3 vss v = v(trim3_level) * v(vin, vss)
Btrim4 trim4 vss v = v(trim4_level) * v(vin, vss)
Bready ready vss v = v(ready_level) * v(vin, vss)

.ends trim_logic
