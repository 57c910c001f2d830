* supply monitor, good high while vin is above its threshold
.subckt monitor vin vss vref nb held good

* divider, vss (d0) to vin (d50), 166 kohm a strip
* The comparator's tap is d20, so good rises at 50/20 of vref. The search switch shorts XR40 and the held
* switches XR40 to XR50, which leave 49/20 and 39/20.
XR1 d1 vss vss sky130_fd_pr__res_high_po w=0.35 l=170
XR2 d2 d1 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR3 d3 d2 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR4 d4 d3 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR5 d5 d4 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR6 d6 d5 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR7 d7 d6 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR8 d8 d7 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR9 d9 d8 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR10 d10 d9 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR11 d11 d10 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR12 d12 d11 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR13 d13 d12 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR14 d14 d13 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR15 d15 d14 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR16 d16 d15 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR17 d17 d16 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR18 d18 d17 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR19 d19 d18 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR20 d20 d19 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR21 d21 d20 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR22 d22 d21 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR23 d23 d22 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR24 d24 d23 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR25 d25 d24 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR26 d26 d25 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR27 d27 d26 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR28 d28 d27 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR29 d29 d28 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR30 d30 d29 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR31 d31 d30 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR32 d32 d31 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR33 d33 d32 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR34 d34 d33 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR35 d35 d34 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR36 d36 d35 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR37 d37 d36 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR38 d38 d37 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR39 d39 d38 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR40 d40 d39 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR41 d41 d40 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR42 d42 d41 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR43 d43 d42 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR44 d44 d43 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR45 d45 d44 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR46 d46 d45 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR47 d47 d46 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR48 d48 d47 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR49 d49 d48 vss sky130_fd_pr__res_high_po w=0.35 l=170
XR50 vin d49 vss sky130_fd_pr__res_high_po w=0.35 l=170

* hysteresis switches, at the top of the divider where their sources sit near vin
XMs d40 goodb d39 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 6 to 13 kohm, under a tenth of a strip
XMh1 vin goodb hs vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh2 hs heldb d40 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, lvt so that its headroom rests on vref, not on vin
XMa1 da d20 cs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa2 da d20 cs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb1 o1 vref cs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb2 o1 vref cs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load
XMla1 da da vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMla2 da da vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlb1 o1 da vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlb2 o1 da vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, ten nb units in series for about 40 nA
XMt1 cs nb t1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2 t1 nb t2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt3 t2 nb t3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt4 t3 nb t4 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt5 t4 nb t5 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt6 t5 nb t6 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt7 t6 nb t7 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt8 t7 nb t8 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt9 t8 nb t9 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt10 t9 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage
* XMg is a load unit, so it trips with o1 near da and adds no offset. It is lvt because a pfet_01v8
* carried only 1 nA at 0.8 V at slow_cold, too little to pull o2 up in a sag.
XMg o2 o1 vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink, twenty nb units in series for half the tail
XMd1 o2 nb s1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2 s1 nb s2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd3 s2 nb s3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd4 s3 nb s4 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd5 s4 nb s5 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd6 s5 nb s6 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd7 s6 nb s7 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd8 s7 nb s8 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd9 s8 nb s9 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd10 s9 nb s10 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd11 s10 nb s11 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd12 s11 nb s12 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd13 s12 nb s13 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd14 s13 nb s14 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd15 s14 nb s15 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd16 s15 nb s16 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd17 s16 nb s17 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd18 s17 nb s18 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd19 s18 nb s19 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd20 s19 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output
* Below about 0.5 V at slow_cold every device is off and good follows its capacitances. The lvt pull-down
* and XMc, which gives good most of its capacitance to vss, hold it under a tenth of vin there.
XMon good o2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMop good o2 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc vss good vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch drives
XMbn goodb good vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp goodb good vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhn heldb held vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhp heldb held vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends monitor
