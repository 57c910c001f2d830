# Supply monitor

The supply monitor (cells/monitor.spice) holds the trim logic in reset until vin can serve the trim search. A divider of vin is compared with the 0.6 V reference, and good goes high once vin passes the rising threshold. Good falls again a strip's worth under that threshold while the search runs, and only at a much lower threshold once the trim code is held, so that a sag the regulator rides through keeps the code. Good swings from vss to vin and drives a kit and2 gate powered by vin.

| port | direction | function |
|---|---|---|
| vin | supply | the regulator's input, which is monitored and feeds the block |
| vss | supply | ground |
| vref | input | 0.6 V reference, through 10 kohm, to gates only |
| nb | input | the bias cell's nmos reference, 0.25 uA per um of width at l = 4 um |
| held | input | high once the trim code is held (cal_b) |
| good | output | high while vin is above the threshold in force |

## Thresholds

The divider has 50 equal strips of res_high_po (w = 0.35 um, l = 170 um, 166 kohm each at typical), numbered XR1 from vss to XR50 at vin. The input pair's gate is tapped at d20, 20 strips over vss. With good high, XMs shorts XR40, and with good and held both high, XMh1 and XMh2 also short XR41 to XR50. The thresholds are therefore ratios of strips and do not depend on the resistor corner or the temperature.

| threshold | strips over strips under the tap | design value |
|---|---|---|
| rising, either mode | 50/20 | 1.500 V |
| falling, held low | 49/20 | 1.470 V |
| falling, held high | 39/20 | 1.170 V |

The switches sit at the top of the divider, where their sources are at 0.8 vin or more, so they are pfets driven to vss. Their on resistance is 6 to 13 kohm over the corners at the held threshold, under a tenth of a strip. The tap is moved by changing the pair's gate net in cells/monitor.spice and TAP in layout/monitor.tcl. One strip under the tap moves the rising threshold by about 5 %.

## Circuit

The comparator is an nfet_01v8_lvt pair (two w = 4, l = 2 um devices a side) with an lvt pfet mirror load (two w = 2, l = 2 um devices a side) and a tail of ten nb units (w = 2, l = 4 um) in series, about 40 nA. Its inputs sit at 0.6 V, so the pair's headroom depends on vref and not on vin, and the comparator works at the held threshold at slow_cold. The load's diode is on the tap's side, so o1 rises when the tap is above vref.

The second stage is one load unit (XMg) from vin to o2, against a sink of twenty nb units in series, half the tail. XMg turns on with o1 near the diode's voltage, which keeps the stage from adding an offset. The output inverter gives good from o2. Its pull-down is an lvt nfet 2 um wide and its pull-up a pfet 0.42 um wide and 1 um long, and XMc (an nfet gate of 8 um2) adds capacitance from good to vss. Two inverters drive goodb and heldb for the switches.

The supply current with good high is the divider's plus the tail's. It is 0.26 uA with held low and 0.32 uA with held high at typical, since the held switch takes eleven strips out of the divider.

### Low supply

Below about 0.7 V the bias cell holds nb near vss, so the sink and the tail are off, and o1 sits at the pair's common source or lower. XMg then holds o2 at vin and good at vss. The same holds in a sag to 0.8 V at slow_cold, where the lvt XMg still carries 0.78 uA. Below about 0.5 V at slow_cold every device is off and good follows its capacitances. The skewed inverter and XMc keep it under a tenth of vin there.

## Layout

layout/monitor.tcl draws the block from the kit's generators with the procedures of layout/draw.tcl. The cell is 68.1 by 226.3 um (`make layout`), and lvs gives monitor.area_um2 = 15438 um2 (`signoff run signoff/monitor.toml`).

The divider is one array of 52 strips from sky130_fd_pr__res_high_po_0p35 in the generator's guard ring, with a dummy on vss at each end and XR1 to XR50 in order between them. Each strip's pads are joined to its neighbour's at alternate ends on metal1, and vss has a metal2 track past the ring at each end, tied to the ring. A divider node that leaves the array (the tap, d39, d40 and vin) rises on metal1 past that track into a channel at its end of the array.

Below the array, from the top:

| row | contents | stubs to |
|---|---|---|
| pmos row, ntap ring on vin | dummy, XMla1, XMlb1, XMlb2, XMla2, dummy, XMg, then XMop, XMbp, XMhp, XMs, XMh1, XMh2 | channel B below |
| first nmos row | dummy, XMa1, XMb1, XMb2, XMa2, dummy, XMon, XMc, XMbn, XMhn | channel B above |
| tail row | XMt1 to XMt10 | channel C below |
| first sink row | XMd1 to XMd10 | channel C above |
| second sink row | XMd20 back to XMd11 | channel D below |

The pair and the load are each ABBA between dummies, so both sides share one centroid. The units of a stack share a gate strap on nb, and the nodes between them are metal1 bridges between neighbouring strips. The second sink row runs back, so that s10 drops straight from XMd10 to XMd11 on metal2. Nets held by more than one channel reach them on metal2 spines west of the rows. Every port is labelled on its metal3 track in channel B.

## Results

The bench benches/leaves/monitor.sp ramps vin from 0 V to the corner's vdd at 0.5 mV/us, holds it, sags it and ramps it down, first with held low and then with held high in the same mismatch draw. The sag is to 1.40 V for 5 us with held low and to 0.8 V for 20 us with held high, both with 1 us edges. The bias cell is fed with 1 uA from vin and the monitor has a supply source of its own.

Nominal devices on the extracted block (`signoff sim signoff/monitor.toml monitor --corner typical,slow_cold,fast_hot --samples 0`):

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| rising threshold (V) | 1.502 | 1.502 | 1.497 to 1.499 |
| falling threshold, held low (V) | 1.467 | 1.468 | 1.462 |
| hysteresis, held low (mV) | 35.3 | 34.1 | 36.8 |
| falling threshold, held high (V) | 1.170 | 1.169 | 1.167 |
| highest good under the rising threshold (V) | 0.014 | 0.062 | 0.001 |
| supply current, held low and held high (uA) | 0.262, 0.317 | 0.230, 0.278 | 0.311, 0.377 |
| good low in the sag with held low (us) | 6.6 | 6.6 | 6.8 |
| good low in the sag with held high (us) | 23.6 | 21.1 | 24.3 |

Sixteen seeds at each corner on the extracted block (`signoff run signoff/monitor.toml`), least to greatest:

| row | limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| monitor_rise (V) | 1.46 to 1.54 | 1.482 to 1.513 | 1.483 to 1.512 | 1.476 to 1.509 |
| monitor_hysteresis (mV) | 28 to 42 | 34.4 to 35.6 | 33.3 to 34.6 | 35.3 to 37.9 |
| monitor_fall_held (V) | 1.12 to 1.22 | 1.153 to 1.178 | 1.151 to 1.178 | 1.150 to 1.176 |
| monitor_low_below (V) | at most 0.1 | 0.012 to 0.015 | 0.056 to 0.063 | 0.0009 to 0.0012 |
| monitor_supply (uA) | at most 0.5 | 0.260 to 0.323 | 0.228 to 0.284 | 0.309 to 0.381 |
| monitor_sag_search (us) | at least 3 | 6.0 to 6.7 | 6.1 to 7.0 | 6.2 to 7.0 |
| monitor_sag_held (us) | at least 15 | 23.2 to 23.8 | 20.5 to 21.4 | 23.8 to 24.3 |

The rise and both falls are the vin at which good crosses half of vin. The hysteresis on the ramp includes the comparator's delay, which adds about 2 mV at each crossing at 0.5 mV/us. The rows hold every seed at each corner, and each lists the three corners beside its samples, since a row with samples alone runs its seeds at the typical corner only. The planted fault tests/faults/monitor_tap_shift.patch taps the pair at d21 in the schematic and the layout. It moves the rise to 1.410 to 1.455 V over the same seeds and corners, and all 95 values that the run gives fall outside monitor_rise.

## Failures met

### Good lifted by the gain stage's leakage

The first cut had an nfet gain stage from o1 with a pull-up of sixteen pb units in series. On a ramp of 0.5 mV/us good rose at 0.72 V at typical. Below about 0.8 V the pb units carried about 1 pA, while the nfet, with o1 at the pair's common source, leaked 4 pA. A keeper on o2 from good, with the nfet's pull-down gated by nb, fixed the low supply but left three of sixteen seeds at slow_cold with good stuck low after a sag, where the keeper outran the nb device. Gating the keeper by o1 as well let good rise at 0.68 V at fast_hot. There o1 rests at the pair's common source, about 0.2 V, too close to the threshold of the narrow nfet at 85 C.

Fix: the second stage is a pfet from o1 against an nb sink, which is off while the bias is not up and strong when o1 is low.

### Good held high in the 0.8 V sag

With a pfet_01v8 second stage, 1 um by 1 um and then 4 um by 0.5 um, good was low for only 1.9 us and then 5 to 11 us of the 20 us sag to 0.8 V at slow_cold. The 4 um pfet carried 1.1 nA at 0.8 V there, against tens of nA in the sink. An lvt pfet 1 um wide and 0.5 um long then leaked 68 nA at fast_hot with o1 at vin, and o2 stayed near 0.7 V with good meant high.

Fix: XMg is an lvt pfet 2 um wide and 2 um long. It carries 0.78 uA at 0.8 V at slow_cold and leaks 1.6 nA at fast_hot.

### Offset from the second stage's trip point

With a pfet_01v8 load and an lvt XMg 1 um by 2 um against a sink as large as the tail, XMg turned on with o1 well above the diode's voltage, and the rising threshold was 1.519 V at typical on a ramp of 2 mV/us, against the 1.500 V of the divider. The difference in drain voltage across the pair and the load shifted their currents.

Fix: the load is lvt, XMg is one unit of it, and the sink is half the tail, so XMg turns on with o1 near the diode's voltage. The rising threshold came to 1.505 V on the same ramp.

### Good near half of vin below 0.5 V at slow_cold

With a plain inverter on good, good reached 0.11 V at 0.34 V of vin on a slow ramp at slow_cold, a third of vin. Every device was off there, and good followed its capacitances to vin and vss.

Fix: the lvt pull-down and XMc, which took good to 0.033 V on the same ramp on the schematic.

### Hysteresis that grew with the ramp rate

At 1 mV/us the extraction's hysteresis reached 41.9 mV on one seed at fast_hot, 5 mV more than the schematic's. The comparator integrates a slowly growing input into o1, so each crossing is read late by a time that grows with o1's capacitance. The same seed gave 37.7 mV at 0.5 mV/us and 35.1 mV at 0.25 mV/us.

Fix: the bench ramps at 0.5 mV/us.

### Stubs crossing in channel B (drawing)

The pmos row drops its stubs into channel B and the first nmos row raises its stubs into it. Where two stubs of the two rows stood at one x, their metal2 overlapped, and two stubs of good landed on one track with their via2s 0.16 um apart.

Fix: the script refuses stubs that meet (checkstubs), and the channel's track order and the nmos row's start at 0.3 um keep them apart.

### Psdm between neighbouring tap rings (drc)

The first drc run failed psdm.1 between the first nmos row's ring and the tail row's ring, and between the two sink rows' rings, whose tap lines stood 0.8 um apart.

Fix: those rings stand 1 um apart.

### Port nb off its track (lvs)

The first lvs found the 30 gates on nb apart from the port. The port's label was placed 9 um east of its track's end, on no metal.

Fix: every port label stands at its track's west end.

## Reproducing a seed

A run folder's deck gives another mismatch draw when ngspice runs without the configuration's .spiceinit (build/signoff/monitor/spice), which sets ngbehavior to hsa. A seed is reproduced outside signoff with that file beside the deck.
