* nested miller capacitors
* Both are arrays of units under the 30 um side of the kit's mim generator, one instance a unit.
* The top plate is on the high-impedance side.
.subckt ccomp vout n1c pg

* c1, 3.93 pF
* Twice the butterworth value at 100 uA, 100 pF, slow_cold, and near its value at fast_hot and 60 uA,
* where gm3 is lowest and the mim is at its low corner. With the keeper the loop keeps 45 degrees from
* no load. Units of 20.5 um (3.41 pF) also kept 45 degrees, but left 1.6 dB of gain margin with no load.
XC1a n1c vout sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC1b n1c vout sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC1c n1c vout sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC1d n1c vout sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* c2, 2.64 pF, near the placement's 2.48 pF at 100 uA, slow_cold: the gain margin with no load and 100 pF rises
* with c2 (3.0 dB at 2.11 pF, 3.9 dB here) while the phase margin and the rejection at 100 kHz fall
XC2a pg vout sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XC2b pg vout sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XC2c pg vout sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XC2d pg vout sky130_fd_pr__cap_mim_m3_1 w=18 l=18

.ends ccomp
