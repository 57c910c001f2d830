* transmission gate
.subckt tgate a b on on_b vin vss
XMn a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the loop nodes carry only microamps
XMp a on_b b vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tgate
