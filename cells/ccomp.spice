* nested miller capacitors
.subckt ccomp vout n1c pg
XC1 n1c vout sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2 $ 1.95 pF, butterworth at 100 uA, 100 pF, slow_cold; top plate on the high-impedance side
XC2 pg vout sky130_fd_pr__cap_mim_m3_1 w=32.4 l=32.4 $ 2.10 pF, the placement's 2.17 pF less the pass cgd
.ends ccomp
