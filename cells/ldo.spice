* analog top level
.include bias.spice
.include core.spice
.include pass.spice
.include keeper.spice
.include divider.spice
.include ctrl.spice
.include monitor.spice

.subckt ldo vin vss vout vref ibias cal eq trim0 trim1 trim2 trim3 trim4 cmp en sar_en

Xbias vin vss ibias pb nb bias
Xctrl vin vss cal eq trim0 trim1 trim2 trim3 trim4 g2 cmp cal_i cal_b eq_i eq_b
+ t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 en good sar_en ctrl
Xcore vin vss vref fb vout pg g2 pb nb cal_i cal_b eq_i eq_b t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 core
Xpass vin_array pg vout_array cal_b sense pass
Xkeeper vin vss sense vout nb keeper
Xdiv vout fb vss divider

* placed last, so that the blocks above keep their mismatch draws
Xmon vin vss vref nb cal_b good monitor

* pass array's straps and diffusion contacts, by hand at the kit's high resistance corner,
* since the leaf's extraction holds capacitance only
Rstrap_vin vin vin_array 0.6
Rstrap_vout vout_array vout 0.61

* estimated wire loads
Cwfb fb vss 5f
Cwvout vout vss 50f

.ends ldo
