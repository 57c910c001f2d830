* supply monitor on a slow ramp of vin, search then held, with a sag in each mode
.include ../../cells/bias.spice
.include ../../cells/monitor.spice

* ramp of 0.5 mV/us up to vdd, a sag from vdd, then the same ramp down
.param hold=0 sag_to=1.4 sag_hold=5u
.param rate=0.5k t_up={vdd/rate} t_sag={t_up+100u} t_back={t_sag+140u} t_end={t_back+t_up}
Vsup vin 0 pwl(0 0 {t_up} {vdd} {t_sag} {vdd} {t_sag+1u} {sag_to} {t_sag+1u+sag_hold} {sag_to}
+ {t_sag+2u+sag_hold} {vdd} {t_back} {vdd} {t_end} 0)
.csparam t_up={t_up} t_sag={t_sag} t_back={t_back} t_end={t_end}

Ibias vin ibias 1u
Xbias vin 0 ibias pb nb bias

* the monitor's own supply, apart from the bias cell's
Vmon vin vmon 0
Vref ref_source 0 0.6
Rref ref_source ref 10k
Eheld held 0 vin 0 {hold}
Xmon vmon 0 ref nb held good monitor
Cand good 0 2f $ input of the and2 gate

.control
save v(vin) v(good) i(vmon)

* search, then held
foreach held 0 1
  if $held eq 1
    alterparam hold=1
    alterparam sag_to=0.8
    alterparam sag_hold=20u
    reset
  end
  tran 0.2u $&t_end 0 0.2u

  * a failed measure keeps an older value, so every figure starts from a mark
  let rise = -1
  let fall = -1
  let t_rise = -1
  let low_s = -1
  let supply = -1
  let good_half = v(good) - 0.5 * v(vin) - 1m
  meas tran rise find v(vin) when good_half=0 rise=1
  meas tran t_rise when good_half=0 rise=1
  meas tran fall find v(vin) when good_half=0 fall=last
  let low = v(good) lt 0.5 * v(vin)
  let sag_from = t_sag
  let sag_to_t = t_back
  meas tran low_s integ low from=$&sag_from to=$&sag_to_t
  let supply_from = t_up + 50u
  let supply_to = t_up + 100u
  meas tran supply avg i(vmon) from=$&supply_from to=$&supply_to

  if rise lt 0 or fall lt 0 or t_rise lt 0 or supply lt 0 or low_s lt 0
    echo "Error: a crossing or window of the run with held at $held was not measured"
  else
    let early = v(good) * (time lt t_rise) * (v(vin) lt (rise - 10m))
    let rise_v = rise
    let high_below_v = vecmax(early)
    let supply_ua = 1e6 * supply
    print rise_v high_below_v supply_ua
    if $held eq 0
      let fall_search_v = fall
      let hysteresis_mv = 1e3 * (rise - fall)
      let sag_search_low_us = 1e6 * low_s
      print fall_search_v hysteresis_mv sag_search_low_us
    else
      let fall_held_v = fall
      let sag_held_low_us = 1e6 * low_s
      print fall_held_v sag_held_low_us
    end
  end
end
.endc
.end
