* nested miller capacitors
* Both are arrays of units under the 30 um side of the kit's mim generator, one instance a unit.
* The top plate is on the high-impedance side.
.subckt ccomp vout n1c pg vss

* c1, 3.93 pF
* Twice the butterworth value at 100 uA, 100 pF, slow_cold, and near its value at fast_hot and 60 uA,
* where gm3 is lowest and the mim is at its low corner. With the keeper the loop keeps 45 degrees from
* no load. Units of 20.5 um (3.41 pF) also kept 45 degrees, but left 1.6 dB of gain margin with no load.
XC1a n1c vout sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC1b n1c vout sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC1c n1c vout sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC1d n1c vout sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* c2, 3.26 pF, with its zero
* The resistor on pg's side, 15.2 kohm at typical in two strips, puts a zero near 3 MHz that damps the
* output pair at light load. More lets the pass device ring against pg's own capacitance near 4 MHz
* with 20 pF, and each further 0.33 pF of c2 costs 1.2 dB of rejection at 100 kHz.
XRz1 pg rz vss sky130_fd_pr__res_high_po w=0.69 l=15
XRz2 rz c2t vss sky130_fd_pr__res_high_po w=0.69 l=15
XC2a c2t vout sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2b c2t vout sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2c c2t vout sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2d c2t vout sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends ccomp
