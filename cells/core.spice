* drawn core (layout/core.tcl), error amplifier with its compensation, mf2, trim dac and switches
.include ea1.spice
.include ea2.spice
.include mf2.spice
.include trimdac.spice
.include ccomp.spice
.include tgate.spice

.subckt core vin vss vref fb vout pg g2 pb nb cal cal_b eq eq_b trim0 trim1 trim2 trim3 trim4 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4

* input select, vref on both inputs in calibration
Xsfb fb inp cal_b cal vin vss tgate
Xsref vref inp cal cal_b vin vss tgate

Xea1 vin vss inp vref n1 ta pb eq eq_b ea1
Xdac vin vss trim0 trim1 trim2 trim3 trim4 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 cal ta n1 nb trimdac
Xea2 vin vss n1 g2 nb ea2
Xmf2 vin vss n1 ta pg cal cal_b pb nb mf2

* compensation, c1 open in calibration
Xsc1 n1c n1 cal_b cal vin vss tgate
Xsg2 g2 pg cal_b cal vin vss tgate
Xcc vout n1c pg vss ccomp


.ends core
