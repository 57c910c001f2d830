# Slow output tail after the loop closes

A held code at the calibration temperature gave 3.07 mV where the start-up bench had measured 2.44 mV on the same seed, at typical. vout was still rising by about 0.8 mV in 30 us at the end of the start-up run. n1 sits at a rail through calibration, and the MF2 coupling capacitor on n1 carried q away from its rest level when n1 came back, after which q recovered only through its tie.

During calibration the capacitor's lower plate is now switched from n1 to ta, which rests at the balanced n1, while q is reset to qr. The same check then gave 1.88 mV and 1.70 mV, and the tail fell to about 0.1 mV in 30 us.
