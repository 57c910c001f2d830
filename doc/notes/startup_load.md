# Start-up bench pulled vout to -49 V

The first start-up bench loaded vout with an ideal 1 mA current source. With the pass device off through calibration, the operating point forced 1 mA through the divider and put vout at -49 V, and the search ran on a meaningless comparator and ended at code 0.

The start-up and quiescent benches now load vout with a resistor of 1.2 V over the load current, which is what an unpowered logic domain looks like. The benches that start regulated keep the current source.
