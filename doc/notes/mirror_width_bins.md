# Mirror ratios off by two across model bins

The first bias tree mirrored a 4 um input diode into a 2 um device, and a 2 um reference into an 8 um tail. The ea1 tail carried 1.15 uA at typical where 2 uA was meant, and 0.98 uA at slow_cold. The kit's models are binned by width, and the 4 um and 8 um devices fall in other bins than the 2 um ones, with other thresholds.

Every mirror now uses units inside one width bin (1 and 2 um at the same length), and ratios are made by counting instances. In the next operating point of the loop at 100 uA the tail carried 2 uA, and n1 and ta agreed within 13 mV at typical and 4 mV at slow_cold.
