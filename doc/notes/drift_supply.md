# Drift bench at the wrong supply

The drift bench built each deck from the corner's header followed by the body of the start-up deck. That body set vdd to 1.8 V after the header had set the corner's supply, and ngspice keeps the last value, so every drift run was made at 1.8 V whatever the corner. This did not change the typical rows, which were the only ones run.

The whole-circuit stimulus is now one include (benches/whole_circuit.inc) that sets no supply. The start-up and quiescent decks set their own, and the drift script takes it from the corner's header alone. A test of the script checks that its decks hold exactly one supply line and one temperature line.
