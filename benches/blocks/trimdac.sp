* trim dac bit weights into held load nodes, at 1.8 V
.include ../../cells/bias.spice
.include ../../cells/trimdac.spice


Vsup vin 0 1.8
Ibias vin ibias 1u
Xbias vin 0 ibias pb nb bias

* load nodes held at the balanced level of ea1
Vta ta 0 0.45
Vtb tb 0 0.45

* code lines, one source each so that alter can set them
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vb0 b0 0 1.8
Vb1 b1 0 1.8
Vb2 b2 0 1.8
Vb3 b3 0 1.8
Vb4 b4 0 1.8
Vcal cal 0 0

Xdac vin 0 t0 t1 t2 t3 t4 b0 b1 b2 b3 b4 cal ta tb nb trimdac

.control
* all units on ta
op
let total = -1e9 * i(vta)
let supply = -1e6 * i(vsup)
echo "total_na = $&total"
echo "supply_ua = $&supply"

* each bit alone on tb
alter vt0 dc = 1.8
alter vb0 dc = 0
op
let weight = -1e9 * i(vtb)
echo "bit0_na = $&weight"
alter vt0 dc = 0
alter vb0 dc = 1.8

alter vt1 dc = 1.8
alter vb1 dc = 0
op
let weight = -1e9 * i(vtb)
echo "bit1_na = $&weight"
alter vt1 dc = 0
alter vb1 dc = 1.8

alter vt2 dc = 1.8
alter vb2 dc = 0
op
let weight = -1e9 * i(vtb)
echo "bit2_na = $&weight"
alter vt2 dc = 0
alter vb2 dc = 1.8

alter vt3 dc = 1.8
alter vb3 dc = 0
op
let weight = -1e9 * i(vtb)
echo "bit3_na = $&weight"
alter vt3 dc = 0
alter vb3 dc = 1.8

alter vt4 dc = 1.8
alter vb4 dc = 0
op
let weight = -1e9 * i(vtb)
echo "bit4_na = $&weight"
alter vt4 dc = 0
alter vb4 dc = 1.8

* half unit during calibration, on ta
alter vcal dc = 1.8
op
let with_half = -1e9 * i(vta)
echo "with_half_na = $&with_half"
.endc
.end
