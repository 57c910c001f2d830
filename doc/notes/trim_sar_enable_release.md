# en released on a clock edge

trim_sar took en as an asynchronous reset of every register and started the search on the first clock edge after en rose. If en rises within the registers' recovery time before that edge, some of them leave reset on it and others one clock later. With searching set and position still 0, the search decides bit 0 alone, closes the loop and raises ready with a wrong code. No bench showed it, because every bench raises en half a clock period away from an edge, and an RTL simulation has no recovery time.

en now passes two flops (enable_sync) before the search may start. They are reset by en like every other register, so the all-zero state is still the off state, and an asynchronous fall of en still returns the logic to the off state at once. A rise of en near an edge can only leave the first of the two flops undecided, and it has a whole clock period to settle. The search starts two clocks later than before, so ready rises 2 us later.

The comparator's output is sampled without a synchronizer. A decision at the edge of the trip point can leave the bit's flop undecided for a few nanoseconds, but nothing reads that bit within the clock period except the DAC, and either value is a correct decision for a trip point within the flop's window.
