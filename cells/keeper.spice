* light-load keeper, sinks from vout while the sense finger carries less than ik
.subckt keeper vin vss sense vout nb

* ik against the sense current
* Ik is a unit over nine in series, 0.9 of a unit, because one unit carried 0.52 to 0.55 uA with its drain
* near vin above the threshold. mult gives the nine their whole area in the mismatch draw that m shares.
XMik sense nb stack vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nb unit
XMiks stack nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 m=9 mult=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.46 to 0.48 uA in all

* shortfall
* The diode sets the sense finger's drain at the threshold, and DIBL moves the finger's ratio by about 10 %
* per 0.2 V there. L 0.3 holds that drain near vout. At 0.15 the pair stayed on above the threshold at fast_hot.
XMdiode sense sense vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy mirror sense vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1

* sink at vout
XMfoot mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsink vout mirror vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=100 mult=100 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ k of 140 to 210 with the sink's DIBL at 1.2 V, 0.05 pF on the mirror node

.ends keeper
