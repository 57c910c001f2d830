# Trim range twice too wide

With 21 nA units the first whole-circuit run at typical found code 16 and left 2 mV at the output with nominal devices. The input pair gives 18 uS at typical and 19.6 uS at slow_cold, about half of the weak-inversion figure assumed when the unit was chosen, so the range was about +-36 mV at the input and one output LSB about 4.6 mV.

The unit was halved to 10.4 nA by feeding the unit current into twelve reference diodes instead of six, which gives +-16 mV at -40 C and an output LSB of about 2.3 mV.
