* trim dac bit weights into held load nodes
.include ../../cells/bias.spice
.include ../../cells/trimdac.spice

Vsup vin 0 {vdd}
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
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Vb2 b2 0 {vdd}
Vb3 b3 0 {vdd}
Vb4 b4 0 {vdd}
Vcal cal 0 0

Xdac vin 0 t0 t1 t2 t3 t4 b0 b1 b2 b3 b4 cal ta tb nb trimdac

.csparam high_level={vdd}

.control
* all units on ta
op
let total = -1e9 * i(vta)
let supply = -1e6 * i(vsup)
echo "total_na = $&total"
echo "supply_ua = $&supply"

* each bit alone on tb
alter vt0 dc = $&high_level
alter vb0 dc = 0
op
let weight = -1e9 * i(vtb)
echo "bit0_na = $&weight"
set bit0 = $&weight
alter vt0 dc = 0
alter vb0 dc = $&high_level

alter vt1 dc = $&high_level
alter vb1 dc = 0
op
let weight = -1e9 * i(vtb)
echo "bit1_na = $&weight"
set bit1 = $&weight
alter vt1 dc = 0
alter vb1 dc = $&high_level

alter vt2 dc = $&high_level
alter vb2 dc = 0
op
let weight = -1e9 * i(vtb)
echo "bit2_na = $&weight"
set bit2 = $&weight
alter vt2 dc = 0
alter vb2 dc = $&high_level

alter vt3 dc = $&high_level
alter vb3 dc = 0
op
let weight = -1e9 * i(vtb)
echo "bit3_na = $&weight"
set bit3 = $&weight
alter vt3 dc = 0
alter vb3 dc = $&high_level

alter vt4 dc = $&high_level
alter vb4 dc = 0
op
let weight = -1e9 * i(vtb)
echo "bit4_na = $&weight"
set bit4 = $&weight
alter vt4 dc = 0
alter vb4 dc = $&high_level

* binary ratios against bit 0
let ratio1 = abs($bit1 / (2 * $bit0) - 1)
let ratio2 = abs($bit2 / (4 * $bit0) - 1)
let ratio3 = abs($bit3 / (8 * $bit0) - 1)
let ratio4 = abs($bit4 / (16 * $bit0) - 1)
compose ratio_errors values $&ratio1 $&ratio2 $&ratio3 $&ratio4
let binary_error_pct = 100 * vecmax(ratio_errors)
echo "binary_error_pct = $&binary_error_pct"

* half unit during calibration, on ta
alter vcal dc = $&high_level
op
let with_half = -1e9 * i(vta)
echo "with_half_na = $&with_half"
.endc
.end
