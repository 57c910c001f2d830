# Trim range first too wide, then too narrow

With 21 nA units the first whole-circuit run at typical found code 16 and left 2 mV at the output with nominal devices. The input pair gives 18 uS at typical and 19.7 uS at slow_cold, about half of the weak-inversion figure assumed when the unit was chosen, so the range was about +-36 mV at the input and one output LSB about 4.6 mV.

The unit was then cut by feeding the unit current into twelve reference diodes instead of six, on the assumption that the 2:1 PMOS mirror delivers 0.125 uA. The block bench (benches/blocks/trimdac.sp) then measured 8.3 nA a unit at ss and -40 C, so the range was +-13 mV at the input at slow_cold, short of the +-15 mV of the specification. The reference mirror delivers about 0.11 uA.

The unit now copies a ninth of the reference. The block bench gives the weights below, and 341.6 nA over 19.7 uS makes +-17.3 mV at slow_cold.
