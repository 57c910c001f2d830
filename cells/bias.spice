* bias mirror, fed by the 1 uA bench current into ibias
* every mirror of the design uses units of one width bin of the kit's models, because
* its binned models give a 4 um and a 2 um device different thresholds
.subckt bias vin vss ibias pb nb

* input diode
XMn0a ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 1 uA
XMn0b ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half-current copy into the pmos reference
XMn1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA
XMp0 pb pb vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pb reference, 0.25 uA per um of width

* nmos reference
XMp1 nb pb vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA
XMn2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nb reference, 0.25 uA per um of width

.ends bias
