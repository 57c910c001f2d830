* control drivers and comparator gate with their core loads
.include ../../cells/ctrl.spice

.param vdd=1.8

Vsup supply 0 {vdd}
Rsup supply vin 0.1

* logic inputs, low until 0.5 us and high until 4 us
Vlogic logic 0 pwl(0 0 0.5u 0 0.501u {vdd} 4u {vdd} 4.001u 0)
Rcal logic cal_in 1k
Req logic eq_in 1k
Rt0 logic t0_in 1k
Rt1 logic t1_in 1k
Rt2 logic t2_in 1k
Rt3 logic t3_in 1k
Rt4 logic t4_in 1k

* g2 ramps with cal high, then steps up in eighths of vdd with cal low
* The cal low sweep holds each level, because a ramp couples about 0.2 nA of displacement current
* into the supply through the nand2 and hides its leakage.
Vg2 g2_source 0 pwl(0 0 1u 0 3u {vdd} 3.5u {vdd} 3.6u 0
+ 4.5u 0 4.51u {vdd/8} 5.1u {vdd/8} 5.11u {vdd/4} 5.7u {vdd/4} 5.71u {3*vdd/8} 6.3u {3*vdd/8}
+ 6.31u {vdd/2} 6.9u {vdd/2} 6.91u {5*vdd/8} 7.5u {5*vdd/8} 7.51u {3*vdd/4} 8.1u {3*vdd/4}
+ 8.11u {7*vdd/8} 8.7u {7*vdd/8} 8.71u {vdd} 10u {vdd})
Rg2 g2_source g2 10k

* The eq output is named eq_i, because let reads v(eq) as the comparison operator eq.
Xctrl vin 0 cal_in eq_in t0_in t1_in t2_in t3_in t4_in g2 cmp cal cal_b eq_i eq_b
+ trim0 trim1 trim2 trim3 trim4 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 vin vin sar_en ctrl

* switch terminals and the core's n-well
* The load pmos bodies have their own source, so the supply current is that of ctrl alone.
Vlevel level 0 0.6
Vbody body 0 {vdd}

* cal, four tgates, dac half unit, three mf2 switches
XLcal1 level cal level body sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcal2 level cal level body sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcal3 level cal level body sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcal4 level cal level 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcal5 level cal level 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLcal6 level cal level body sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLcal7 level cal level 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLcal8 level cal level 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cal_b, four tgates, four mf2 switches, pass-gate pull-up
XLcal_b1 level cal_b level 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcal_b2 level cal_b level 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcal_b3 level cal_b level 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcal_b4 level cal_b level body sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcal_b5 level cal_b level 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLcal_b6 level cal_b level body sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLcal_b7 level cal_b level body sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLcal_b8 level cal_b level body sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLcal_b9 level cal_b body body sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equaliser switch in ea1
XLeq level eq_i level 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLeq_b level eq_b level body sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dac steering switches
XLt0 level trim0 level 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLt1 level trim1 level 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLt2 level trim2 level 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLt3 level trim3 level 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLt4 level trim4 level 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLtb0 level trim_b0 level 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLtb1 level trim_b1 level 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLtb2 level trim_b2 level 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLtb3 level trim_b3 level 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLtb4 level trim_b4 level 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cmp into one logic input, the size of an inv_1
XLcmpn 0 cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XLcmpp body cmp body body sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
* Trapezoidal integration rings point to point for hundreds of ns after each edge and swamps the
* nanoampere currents, and the default reltol moves the delays by up to 150 ps, so gear and 1e-5 are used.
option method=gear reltol=1e-5
save v(vin) i(vsup) v(g2) v(cmp) v(cal_in) v(eq_in) v(t0_in) v(t1_in) v(t2_in) v(t3_in) v(t4_in)
save v(cal) v(cal_b) v(eq_i) v(eq_b) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
save v(trim_b0) v(trim_b1) v(trim_b2) v(trim_b3) v(trim_b4)
tran 1n 10u 0 2n

let half = mean(v(vin))/2
let supply = -i(vsup)
let inputs_low = (time ge 0.3e-6) and (time le 0.5e-6)
let inputs_high = (time ge 0.8e-6) and (time le 1e-6)
let regulation = time ge 4.5e-6

* levels and delays of each pair
* A failed measure leaves its old value, so each one starts from a sentinel of -1.
set inputs = ( cal_in eq_in t0_in t1_in t2_in t3_in t4_in )
set buffered = ( cal eq_i trim0 trim1 trim2 trim3 trim4 )
set inverted = ( cal_b eq_b trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 )
let high_drop = 0
let low_level = 0
let delay_max = -1
let missing = 0
let k = 0
foreach input $inputs
  let k = k + 1
  set buffer = $buffered[$&k]
  set inverter = $inverted[$&k]
  let drop = vecmax(inputs_high*(v(vin) - v($buffer)) + inputs_low*(v(vin) - v($inverter)))
  let level = vecmax(inputs_low*v($buffer) + inputs_high*v($inverter))
  let high_drop = (high_drop + drop + abs(high_drop - drop))/2
  let low_level = (low_level + level + abs(low_level - level))/2
  foreach target $buffer $inverter
    foreach edge 1 2
      let delay_s = -1
      meas tran delay_s trig v($input) val=$&half cross=$edge targ v($target) val=$&half cross=$edge
      if delay_s lt -0.5
        let missing = missing + 1
      end
      let delay_max = (delay_max + delay_s + abs(delay_max - delay_s))/2
    end
  end
end

* skew of the cal pair
let skew_max = 0
foreach edge 1 2
  let skew_s = -1
  meas tran skew_s trig v(cal_b) val=$&half cross=$edge targ v(cal) val=$&half cross=$edge
  if skew_s lt -0.5
    let missing = missing + 1
  end
  let skew_max = (skew_max + abs(skew_s) + abs(skew_max - abs(skew_s)))/2
end

* comparator gate in calibration
meas tran cmp_g2_low_v find v(cmp) at=0.95e-6
meas tran cmp_g2_high_v find v(cmp) at=3.4e-6
meas tran g2_trip_v find v(g2) when v(cmp)=$&half fall=1

* supply currents
* With cal low only the nand2 sees g2 move, so the rise over the current at g2 = 0 is its own.
let static_low = vecmax(inputs_low*supply)
let static_high = vecmax(inputs_high*supply)
let leakage_na = 1e9*(static_low + static_high + abs(static_low - static_high))/2
let nand2_supply = 0
foreach hold 5.09e-6 5.69e-6 6.29e-6 6.89e-6 7.49e-6 8.09e-6 8.69e-6 9.99e-6
  let step_supply_a = -1
  meas tran step_supply_a find supply at=$hold
  if step_supply_a lt -0.5
    let missing = missing + 1
  end
  let rise = step_supply_a - static_low
  let nand2_supply = (nand2_supply + rise + abs(nand2_supply - rise))/2
end
let cmp_hold_drop_mv = 1e3*vecmax(regulation*(v(vin) - v(cmp)))

let high_drop_mv = 1e3*high_drop
let low_level_mv = 1e3*low_level
print high_drop_mv low_level_mv
print leakage_na cmp_hold_drop_mv
if missing gt 0
  echo "delay_max_ns = failed"
  echo "cal_skew_ns = failed"
  echo "nand2_supply_na = failed"
else
  let delay_max_ns = 1e9*delay_max
  let cal_skew_ns = 1e9*skew_max
  let nand2_supply_na = 1e9*nand2_supply
  print delay_max_ns cal_skew_ns nand2_supply_na
end
.endc

.end
