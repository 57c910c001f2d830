* pass device operating points
.include ../../cells/pass.spice

* pass device with vout held and pg swept, its sense finger shorted
Vin vin 0 {vdd}
Vout vout 0 1.2 ac 0
Vpg pg 0 0 ac 1
Vcal cal_run 0 {vdd}
Xpass vin pg vout cal_run vin pass

* calibration, pg held by the pull-up alone
* The 1 uA sink stands in for the leakage of the gate drivers that are held off.
Vout_cal vout_cal 0 1.2
Vcal_low cal_low 0 0
Isink pg_cal 0 1u
Xpass_cal vin pg_cal vout_cal cal_low vin pass

.control
save v(vin) i(vout) v(pg_cal) i(vout_cal) @m.xpass_cal.xmpullup.msky130_fd_pr__pfet_01v8[gds]
save @m.xpass.xmpass.msky130_fd_pr__pfet_01v8[gm] @m.xpass.xmpass.msky130_fd_pr__pfet_01v8[gds]
save @m.xpass.xmpass.msky130_fd_pr__pfet_01v8[vth] @m.xpass.xmpass.msky130_fd_pr__pfet_01v8[vdsat]
save v(pg) i(vpg)

* leakage and pull-up
op
let supply = v(vin)
let pullup_drop = v(vin) - v(pg_cal)
let pullup_ron = 1/@m.xpass_cal.xmpullup.msky130_fd_pr__pfet_01v8[gds]
let pass_leakage = i(vout_cal)
print supply pullup_drop pullup_ron pass_leakage

* pg for each load
dc Vpg 0 2 1m
meas dc pg_100u when i(vout)=100u
meas dc pg_1m when i(vout)=1m
meas dc pg_10m when i(vout)=10m
meas dc pg_13m when i(vout)=13m
set pg_light = $&pg_100u
set pg_heavy = $&pg_10m

* small signal at 100 uA and 10 mA
* The @ values are intrinsic, taken inside the contact resistance and without overlap capacitance,
* so the capacitances come from ac alone and gm and gds are printed both ways.
foreach pg_point $pg_light $pg_heavy
  alter vpg dc = $pg_point
  echo "operating point at pg = $pg_point"
  op
  let id = i(vout)
  let vsg = v(vin) - v(pg)
  let vsd = v(vin) - 1.2
  let gm_op = @m.xpass.xmpass.msky130_fd_pr__pfet_01v8[gm]
  let gds_op = @m.xpass.xmpass.msky130_fd_pr__pfet_01v8[gds]
  let vov = vsg - abs(@m.xpass.xmpass.msky130_fd_pr__pfet_01v8[vth])
  let vdsat = abs(@m.xpass.xmpass.msky130_fd_pr__pfet_01v8[vdsat])
  print id vsg vsd vov vdsat gm_op gds_op

  * pg driven, vout held
  alter @vpg[acmag] = 1
  alter @vout[acmag] = 0
  ac lin 1 1meg 1meg
  let gm_ac = -real(i(vout))
  let cpg_ac = -imag(i(vpg))/(2*pi*1e6)
  set gm_value = $&gm_ac
  set cpg_value = $&cpg_ac

  * vout driven, pg held
  alter @vpg[acmag] = 0
  alter @vout[acmag] = 1
  ac lin 1 1meg 1meg
  let gds_ac = -real(i(vout))
  let cgd_ac = imag(i(vpg))/(2*pi*1e6)
  let gm_ac = $gm_value
  let cpg_ac = $cpg_value
  let cgs_ac = cpg_ac - cgd_ac
  print gm_ac gds_ac gm_ac/gds_ac cpg_ac cgs_ac cgd_ac
end
.endc

.end
