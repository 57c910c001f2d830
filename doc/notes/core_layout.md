# The drawn core: three failures on the way to a clean check

layout/core.tcl drew the core in one pass from the kit's device generators. `signoff run signoff/core.toml` then failed three times before it passed drc and lvs, besides refusing the schematic's estimated wire loads as ideal capacitors, which left the schematic as the plan asks. Each cause and fix:

## Capacitor arrays counted as separate capacitors (lvs)

The first lvs found 5 MIM capacitors in the layout against 3 in the schematic (parallel units counted as one), and two nets of the layout that the schematic lacks: the top and bottom plates of C1's and C2's right-hand columns. Magic's MIM generator, given nx = ny = 2, joins the two units of each column, top plates through metal4 between the rows and bottom plates through a metal4 strip over their edge, but leaves the columns apart. The script had dropped one strap to the channel from the lower left unit alone.

Fix: every column drops its top plate on metal4 and its bottom plate on metal3 to the channel's tracks, and the tracks join the columns.

## Bottom-plate strap short of its plate (drc)

The same run found metal3 too close to the MIM layer (capm.11 and capm.2b_a in KLayout's deck, met3.2, met3.3d and capm.11 in Magic's) at the lower left corner of each array. The strap was drawn up to 0.5 um inside the array's outline, but the generator starts the bottom plate's metal3 0.6 um inside it, so the strap ended 0.1 um below the plate as a separate piece of metal3 beside the capacitor.

Fix: the strap reaches 1.5 um into the outline and merges with the plate.

## Tap column on the ring's edge (drc)

The pmos row began with a tap column left of the first dummy, at the same place as the row ring's left side. The two tap lines overlapped in part, which gave ntap contacts under 0.17 um wide (licon.1) and ntap without its 0.18 um of nwell (diff/tap.10) along that edge.

Fix: the ring's left side is the pair's left tap column, and the tap column right of the pair keeps 2 um of its own between the dummy and the tail.

## The run on the extracted core

After the swap, `signoff run signoff/ldo.toml` simulated the extracted core in every row. Its decks show it: build/signoff/ldo/spec/startup/typical/cells.spice starts the core with Magic's header line `* core, extracted by Magic`, holds 436 wiring capacitors, and names nets that only the extraction makes, such as xdac_dref and xea1_tail (the schematic's core knows them as dref inside Xdac and tail inside Xea1). `signoff run signoff/core.toml` gives the extraction's wiring as core.wiring_fF = 1609 fF. signoff labels that run's figures 'schematic' (doc/notes/tools.md), which is why `make shift` checks the decks.
