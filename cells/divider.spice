* feedback divider, vout to fb halved
.subckt divider vout fb vss

* top half, four segments interleaved with the bottom half in layout
XRt1 vout t1 vss sky130_fd_pr__res_high_po w=0.69 l=160 $ 0.69 um wide, 440 um2 a half, so 2.5 mV at 3 sigma
XRt2 t1 t2 vss sky130_fd_pr__res_high_po w=0.69 l=160
XRt3 t2 t3 vss sky130_fd_pr__res_high_po w=0.69 l=160
XRt4 t3 fb vss sky130_fd_pr__res_high_po w=0.69 l=160

* bottom half
XRb1 fb b1 vss sky130_fd_pr__res_high_po w=0.69 l=160
XRb2 b1 b2 vss sky130_fd_pr__res_high_po w=0.69 l=160
XRb3 b2 b3 vss sky130_fd_pr__res_high_po w=0.69 l=160
XRb4 b3 vss vss sky130_fd_pr__res_high_po w=0.69 l=160

* end dummies
XRd1 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=160
XRd2 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=160

* fb node compensation, r_top c_ff = r_bot c_fb with equal halves
XCff fb vout sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ about 40 fF, the gate, switch and wire load at fb

.ends divider
