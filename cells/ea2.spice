* class-a second stage, non-inverting from n1 to g2
.subckt ea2 vin vss n1 g2 nb

XMcs mid n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of one ea1 load unit, 0.25 uA at the balanced n1
XMpd mid mid vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpo g2 mid vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1, keeps gm2 below gmf2
XMsk g2 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA sink from nb, sets the class-a limit

.ends ea2
