* kit-cell drivers between trim_sar and the analog core, and the comparator gate
* the kit's sky130_fd_sc_hd.spice must be included by the deck
.subckt ctrl vin vss cal_in eq_in t0_in t1_in t2_in t3_in t4_in g2 cmp cal cal_b eq eq_b
+ trim0 trim1 trim2 trim3 trim4 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 en good sar_en

* cal pair
Xcal cal_in vss vss vin vin cal sky130_fd_sc_hd__buf_2 $ x2, cal fans out to four transmission gates, the dac half unit, mf2 and the nand
Xcal_b cal_in vss vss vin vin cal_b sky130_fd_sc_hd__inv_2 $ x2, same fan-out plus the pass-gate pull-up

* eq pair
Xeq eq_in vss vss vin vin eq sky130_fd_sc_hd__buf_1 $ one minimum switch in ea1
Xeq_b eq_in vss vss vin vin eq_b sky130_fd_sc_hd__inv_1 $ leads eq by about 0.1 ns, since buf_1 has two stages

* trim pairs
Xtrim0 t0_in vss vss vin vin trim0 sky130_fd_sc_hd__buf_1 $ each trim line drives one minimum dac switch
Xtrim_b0 t0_in vss vss vin vin trim_b0 sky130_fd_sc_hd__inv_1
Xtrim1 t1_in vss vss vin vin trim1 sky130_fd_sc_hd__buf_1
Xtrim_b1 t1_in vss vss vin vin trim_b1 sky130_fd_sc_hd__inv_1
Xtrim2 t2_in vss vss vin vin trim2 sky130_fd_sc_hd__buf_1
Xtrim_b2 t2_in vss vss vin vin trim_b2 sky130_fd_sc_hd__inv_1
Xtrim3 t3_in vss vss vin vin trim3 sky130_fd_sc_hd__buf_1
Xtrim_b3 t3_in vss vss vin vin trim_b3 sky130_fd_sc_hd__inv_1
Xtrim4 t4_in vss vss vin vin trim4 sky130_fd_sc_hd__buf_1
Xtrim_b4 t4_in vss vss vin vin trim_b4 sky130_fd_sc_hd__inv_1

* comparator gate
* g2 is on A, the input next to the output, because it is the one that moves during a decision.
* cal on B is the foot of the nmos stack, so with cal low in regulation an analog g2 draws no current.
Xcmp g2 cal vss vss vin vin cmp sky130_fd_sc_hd__nand2_1

* logic reset
* The search's enable is the pin's and the supply monitor's, so the logic stays in reset while vin is low
* even with en tied to vin.
Xen en good vss vss vin vin sar_en sky130_fd_sc_hd__and2_1

.ends ctrl
