* binary-weighted trim dac, sinks steered between the two load nodes of ea1
.subckt trimdac vin vss trim0 trim1 trim2 trim3 trim4 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 cal ta tb nb

* local reference, sets the unit current
* the unit is retuned by the count of XMrc copies or XMd diodes, since every unit copies the diodes below
XMr ref nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA from nb
XMrp1 ref ref vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrp2 ref ref vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrc dref ref vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1, 0.125 uA into the unit diodes
XMd1 dref dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ nine diodes, so a unit copies a ninth of the 0.11 uA reference
XMd2 dref dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMd3 dref dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMd4 dref dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMd5 dref dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMd6 dref dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMd7 dref dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMd8 dref dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMd9 dref dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* units, one instance each so that every unit draws its own mismatch
* bit 0
XMu0_1 s0 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 11 nA at slow_cold, +-17 mV at the input with gm1 of 19.7 uS
XMst0 s0 trim0 tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsa0 s0 trim_b0 ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 1
XMu1_1 s1 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu1_2 s1 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMst1 s1 trim1 tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsa1 s1 trim_b1 ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 2
XMu2_1 s2 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu2_2 s2 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu2_3 s2 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu2_4 s2 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMst2 s2 trim2 tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsa2 s2 trim_b2 ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 3
XMu3_1 s3 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu3_2 s3 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu3_3 s3 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu3_4 s3 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu3_5 s3 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu3_6 s3 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu3_7 s3 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu3_8 s3 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMst3 s3 trim3 tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsa3 s3 trim_b3 ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 4
XMu4_1 s4 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu4_2 s4 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu4_3 s4 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu4_4 s4 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu4_5 s4 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu4_6 s4 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu4_7 s4 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu4_8 s4 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu4_9 s4 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu4_10 s4 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu4_11 s4 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu4_12 s4 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu4_13 s4 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu4_14 s4 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu4_15 s4 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu4_16 s4 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMst4 s4 trim4 tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsa4 s4 trim_b4 ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* half unit, on ta during calibration only
XMuh sh dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMsh sh cal ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends trimdac
