* analog top level
.include bias.spice
.include core.spice
.include pass.spice
.include keeper.spice
.include divider.spice
.include ctrl.spice

.subckt ldo vin vss vout vref ibias cal eq trim0 trim1 trim2 trim3 trim4 cmp

Xbias vin vss ibias pb nb bias
Xctrl vin vss cal eq trim0 trim1 trim2 trim3 trim4 g2 cmp cal_i cal_b eq_i eq_b
+ t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 ctrl
Xcore vin vss vref fb vout pg g2 pb nb cal_i cal_b eq_i eq_b t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 core
Xpass vin pg vout cal_b sense pass
Xkeeper vin vss sense vout nb keeper
Xdiv vout fb vss divider

* estimated wire loads
Cwfb fb vss 5f
Cwvout vout vss 50f

.ends ldo
