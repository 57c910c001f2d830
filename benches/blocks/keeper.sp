* keeper current against the pass current, fed from the bias cell
.include ../../cells/bias.spice
.include ../../cells/pass.spice
.include ../../cells/keeper.spice

Vsup vin 0 {vdd}
Ibias vin ibias 1u
Xbias vin 0 ibias pb nb bias

* pg swept down from vin, vout held apart for the pass device and the keeper
Vdrop vin pg 0
Vcal cal_b 0 {vdd}
Vout vout 0 1.2
Vsink sink 0 1.2
Xpass vin pg vout cal_b sense pass

* every keeper current returns through vground
Vground ground 0 0
Xkeeper vin ground sense sink nb keeper

* mirror node probe
Iprobe 0 xkeeper.mirror dc 0 ac 1

.control
save i(vout) i(vsink) i(vground) v(pg) v(vin) v(sense) v(xkeeper.mirror) @m.xkeeper.xmik.msky130_fd_pr__nfet_01v8[id]
dc Vdrop 0 1.6 0.5m
let drop = v(vin) - v(pg)
let pass = i(vout)
let keeper = -i(vsink)
let added = i(vground)
let ik = @m.xkeeper.xmik.msky130_fd_pr__nfet_01v8[id]
let balance = pass - keeper
wrdata keeper_sweep.txt pass keeper added

* pass device off, then the threshold where the keeper is down to 1 % of that
meas dc keeper_off find keeper at=0
let keeper_off_ua = 1e6 * keeper_off
let keeper_low = 0.01 * keeper_off
meas dc threshold find pass when keeper=keeper_low
let threshold_ua = 1e6 * threshold
print keeper_off_ua threshold_ua

* keeper current against pass current
foreach load 10u 20u 30u 40u 50u 60u 80u 100u 150u 1m
  meas dc keeper_at find keeper when pass=$load
  let keeper_at_ua = 1e6 * keeper_at
  echo "keeper_ua_at_$load = $&keeper_at_ua"
end

* added current above the threshold, ik with its drain near vin
meas dc added_100u find added when pass=100u
meas dc added_10m find added when pass=10m
meas dc ik_1m find ik when pass=1m
let added_100u_ua = 1e6 * added_100u
let added_10m_ua = 1e6 * added_10m
let ik_ua = 1e6 * ik_1m
print added_100u_ua added_10m_ua ik_ua

* no load, where the pass device feeds the keeper alone
meas dc noload_drop find drop when balance=0
meas dc noload_pass find pass when balance=0
meas dc noload_added find added when balance=0
let noload_pass_ua = 1e6 * noload_pass
let noload_ua = 1e6 * noload_added
print noload_pass_ua noload_ua

* mirror node at no load and with the pass device off
* vout is held, so the sink's gate-drain capacitance counts in full.
alter vdrop dc = $&noload_drop
op
ac lin 1 1meg 1meg
let admittance = 1 / v(xkeeper.mirror)
let mirror_pf = 1e12 * imag(admittance) / (2 * pi * 1e6)
let mirror_pole_mhz = real(admittance) / (2 * pi * 1e-6 * mirror_pf)
print mirror_pf mirror_pole_mhz
alter vdrop dc = 0
op
ac lin 1 1meg 1meg
let admittance = 1 / v(xkeeper.mirror)
let mirror_off_pf = 1e12 * imag(admittance) / (2 * pi * 1e6)
print mirror_off_pf
.endc
.end
