* trim logic smoke test against a behavioural comparator
* $ROOT must be replaced here and in trim_logic.inc before a plain ngspice run.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/ctrl.spice
.include $ROOT/benches/trim_logic.inc

.param vdd=1.8
.param target=11
.csparam vdd={vdd}
.temp 27

* supply
Vin vin 0 {vdd}

* clock, rising edges from 0.5 us
Vclk clk_src 0 pulse(0 {vdd} 0.5u 20n 20n 480n 1u)
Rclk clk_src clk 1k
Cclk clk 0 10f

* enable, low over three clock edges
Ven en_src 0 pwl(0 0 2.8u 0 2.82u {vdd})
Ren en_src en 1k
Cen en 0 10f

Xlogic vin 0 clk en cmp cal_l eq_l t0_l t1_l t2_l t3_l t4_l ready trim_logic
Xctrl vin 0 cal_l eq_l t0_l t1_l t2_l t3_l t4_l g2 cmp cal cal_b eq eq_b
+ trim0 trim1 trim2 trim3 trim4 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 vin vin sar_en ctrl

* test-only comparator
* g2 falls, so cmp rises, exactly when the code on trim0..trim4 is above target. Each bit is
* read through a steep tanh to keep the source smooth for the solver.
.func level(x) {0.5+0.5*tanh(20*(x-vdd/2))}
Bcomp g2_src 0 v={vdd/2*(1-tanh(10*(level(v(trim0))+2*level(v(trim1))+4*level(v(trim2))
+ +8*level(v(trim3))+16*level(v(trim4))-target-0.5)))}
Rcomp g2_src g2 10k
Cg2 g2 0 20f

* next-stage loads
Ccal cal 0 20f
Ccal_b cal_b 0 20f
Ceq eq 0 5f
Ceq_b eq_b 0 5f
Ctrim0 trim0 0 5f
Ctrim1 trim1 0 5f
Ctrim2 trim2 0 5f
Ctrim3 trim3 0 5f
Ctrim4 trim4 0 5f
Ctrim_b0 trim_b0 0 5f
Ctrim_b1 trim_b1 0 5f
Ctrim_b2 trim_b2 0 5f
Ctrim_b3 trim_b3 0 5f
Ctrim_b4 trim_b4 0 5f

.control
let half = vdd / 2
save cal ready trim0 trim1 trim2 trim3 trim4
tran 10n 55u

* one meas only, under a fresh name, because a failed meas keeps an old value
meas tran ready_time when v(ready)=$&half rise=1
let ready_us = ready_time * 1e6
echo "ready_us = $&ready_us"

* samples on a 10 ns grid: 0 is the operating point, 0.3 us is before any clock edge and 2.7 us after three with en low
linearize cal ready trim0 trim1 trim2 trim3 trim4
let code_at_zero = 0
let code_before_clock = 0
let code_before_enable = 0
let code = 0
let k = 0
repeat 5
  let bit = v(trim$&k)
  let code_at_zero = code_at_zero + (bit[0] gt half) * 2^k
  let code_before_clock = code_before_clock + (bit[30] gt half) * 2^k
  let code_before_enable = code_before_enable + (bit[270] gt half) * 2^k
  let code = code + (bit[5490] gt half) * 2^k
  let k = k + 1
end
let cal_at_zero = v(cal)[0]
let cal_before_clock = v(cal)[30]
let cal_before_enable = v(cal)[270]
let cal_end = v(cal)[5490]
let ready_end = v(ready)[5490]

echo "code_at_zero = $&code_at_zero"
echo "cal_at_zero = $&cal_at_zero"
echo "code_before_clock = $&code_before_clock"
echo "code_before_enable = $&code_before_enable"
echo "code = $&code"
echo "cal_before_clock = $&cal_before_clock"
echo "cal_before_enable = $&cal_before_enable"
echo "cal = $&cal_end"
echo "ready = $&ready_end"
.endc

.end
