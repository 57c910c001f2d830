* nested miller capacitors
* Both are arrays of units under the 30 um side of the kit's mim generator, one instance a unit.
* The top plate is on the high-impedance side.
.subckt ccomp vout n1c pg

* c1, 3.93 pF
* Twice the butterworth value at 100 uA, 100 pF, slow_cold, and near its value at fast_hot and 60 uA,
* where gm3 is lowest and the mim is at its low corner. The loop keeps 45 degrees down to 25 uA.
XC1a n1c vout sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC1b n1c vout sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC1c n1c vout sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC1d n1c vout sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* c2, 2.11 pF, the placement's 2.17 pF less the pass cgd
XC2a pg vout sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
XC2b pg vout sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
XC2c pg vout sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
XC2d pg vout sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1

.ends ccomp
