* light-load keeper, sinks from vout while the sense finger carries less than ik
.subckt keeper vin vss sense vout nb

* ik against the sense current
* Ik is a unit over nine in series, 0.9 of a unit, because one unit carried 0.52 to 0.55 uA with its drain
* near vin above the threshold. mult gives a group of m copies its whole area in their one mismatch draw.
XMik sense nb stack vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nb unit
XMiks stack nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 m=9 mult=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.46 to 0.48 uA in all

* shortfall
* The diode sets the sense finger's drain at the threshold, and DIBL moves the finger's ratio by about 10 %
* per 0.2 V there. L 0.3 holds that drain near vout. At 0.15 the pair stayed on above the threshold at fast_hot.
XMdiode sense sense vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy mirror sense vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:8, most of k where matching is cheap

* sink at vout
* Minimum nfet units were dropped here. The kit scales their threshold mismatch by about four, and k spread
* from 30 to 190 over 16 seeds, which left some seeds unstable with no load.
XMfoot mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 nf=1 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsink vout mirror vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 nf=1 m=20 mult=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1:10, k near 100 with DIBL at 1.2 V

.ends keeper
