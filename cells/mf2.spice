* class-ab feedforward stage from n1 into the pass gate
.subckt mf2 vin vss n1 ta pg cal cal_b pb nb

* push, unbounded as n1 rises
XMi push n1 foot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of one ea1 load unit, 0.25 uA at the balanced n1
XMpd push push vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpo1 pg push vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two copies, 0.5 uA idle
XMpo2 pg push vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull, unbounded as n1 falls
* q follows n1 through cb and rests at the replica level qr, so the idle pull current is set by
* the replica while a fast fall of n1 turns Mq hard on. A follower-driven pmos needed 1.93 V of
* stack at slow_cold and does not fit under 1.65 V. The tie to qr is a weak-inversion mos whose
* gate drive comes from a bias current, because a leakage pseudo-resistor lost to gmin and to
* junction leakage and moved by decades over temperature.
XCb q cbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, five times the four gates at q

* cb follows n1 in regulation and ta in calibration
* n1 sits at a rail through calibration, so a plate left on n1 would come back with q far from qr and
* recover only through the tie, tens of microseconds after the loop closes. ta rests at the balanced n1.
XMcnn cbn cal_b n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcnp cbn cal n1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMctn cbn cal ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMctp cbn cal_b ta vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMq1 pull q vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units copying the replica's four, 0.25 uA idle and 8 uA on a fall of n1
XMq2 pull q vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq3 pull q vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq4 pull q vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnd pull pull vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMno1 pg pull vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two copies, 0.5 uA idle
XMno2 pg pull vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica level for q
XMqr1 qr qr vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqr2 qr qr vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqr3 qr qr vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqr4 qr qr vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqs qr nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA from nb
XMqb q tie qr vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 210 MOhm at typical, a corner near 4 kHz with cb
XMqd tie tie qr vin sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets the tie's gate drive from its current
XMqi tie nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 28 nA

* supply cancellation of the pull path
* Above the tie's corner q follows n1 and not vin, so supply ripple reaches the gate drive of XMq in full
* and the pull pair takes it out of pg. Two copies of XMq, with a gate held to vss by its own capacitor, put
* the same ripple back into pg, and two sinks from nb take their idle current.
XMcancel1 pg quiet vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two copies of the four XMq units, one for each pull copy
XMcancel2 pg quiet vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcancel3 pg quiet vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcancel4 pg quiet vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcancel5 pg quiet vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcancel6 pg quiet vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcancel7 pg quiet vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcancel8 pg quiet vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink1 pg nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorter than an nb unit to carry what a copy carries at 100 uA
XMsink2 pg nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCquiet vss quiet sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as cb, so quiet and q take the same small share of vin
XMquiet quiet tie qr vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of the tie, the same corner as q

* held off in calibration, q reset to its rest level
* The foot switch opens the replica, because n1 sits near vin for half the decisions and XMsp alone
* lost to the replica at slow_cold, drawing 36 uA from vin with the push pair on.
XMsp push cal_b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMif foot cal_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle currents move by under 1 % with it in
XMsn pull cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsq q cal_b qr vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsquiet quiet cal_b qr vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ quiet starts at vss on a supply ramp

* quiet and q lifted back to qr
* The ties pull q and quiet down fast but lift them at only about 0.15 nA, so after a rise of the
* supply both sit far below qr and the cancellation copies fight the pull pair at pg. quiet moves with
* the supply and not with the loop, so its copy current tells a supply step from a load step, and
* both nodes are lifted together while it exceeds four units. The lift stops at two units, near qr.
XMls sensed quiet vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one cancellation unit, 62 nA at rest
XMlr1 sensed nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units
XMlr2 hyst nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two more until the lift runs, 50 mV of dead zone
XMlh sensed lift_b hyst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlk sensed sensed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds sensed near XMli's threshold, so the lift stops soon after the copy falls below the reference
XMli lift_b sensed vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten times XMlk's width over length
XMlu lift_b pb vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one pb unit, drawn only while lifting; 0.125 uA let quiet overshoot qr by 0.28 V
XMlc lift pb vin vin sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.125 uA shared, 0.3 V in about 1 us
XMlq quiet lift_b lift vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l 1 for its leakage at 85 C, which the ties would turn into 50 mV
XMlp q lift_b lift vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* push on a rise of the supply
* Out of dropout n1 sits at its low rail, so the loop cannot lift pg as fast as vin returns and the
* pass device, still fully on, carries vout up with vin. The rise's displacement current through
* XCrise, mirrored four times and taken from push, drives the push pair directly. The copies' rest
* current goes to XMrs and never reaches push, since XMrp conducts only once they exceed it.
XCrise rise vin sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, 0.35 uA at 0.35 V/us
XMrb rise pb vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ holds rise near conduction, 25 to 50 nA
XMrd rise rise vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrc1 boost rise vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrc2 boost rise vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrc3 boost rise vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrc4 boost rise vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrs boost pb vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one pb unit, 0.5 uA, above the copies' rest current
XMrp push nb boost vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off while boost sits near vin

.ends mf2
