* pass device, its sense finger and calibration pull-up
.subckt pass vin pg vout cal_b sense

* pass device
* Standard vt is used, not lvt. An lvt device sized for 13 mA at pg 0.35 V has so much overdrive that it is in triode
* at 10 mA with Vsd 0.45 V (gm/gds 2 to 5), and it leaks 1 to 9 uA per 100 um at ff, 85 C.
* L 0.2 gives gm/gds near 20 at 10 mA for 1.3 pF on pg. L 0.15 gives about 7, and 0.25 needs 1.5x the width for 1.8x the gate.
* Diffusion per instance for even nf with 10 um fingers: nf/2 shared drains and nf/2+1 sources, each 0.29 um long,
* so ad = 6*10*0.29, as = 7*10*0.29, pd = 6*2*(10+0.29), ps = 7*2*(10+0.29).
XMpass vout pg vin vin sky130_fd_pr__pfet_01v8 w=120 l=0.2 nf=12 m=9 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ 1080 um, 13 mA at ss -40 C, 1.65 V with pg 24 mV above its 0.35 V floor

* sense finger
XMsense sense pg vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger of the array, 1/108 of its current at equal drain voltage

* gate pull-up, on while cal_b is low
XMpullup pg cal_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm, pg only sinks leakage here

.ends pass
