# Tool behaviour met here

| tool | behaviour | what the project does |
|---|---|---|
| d_cosim | every output is held at zero through the operating point and the model's state appears only after the first time step | the wrapper sends the off state (cal high, code 10000) as all zeros, and the netlist inverts cal and trim4 back |
| d_cosim | each vector is listed most significant bit first | the instance lists cmp, en, clk and ready, eq, cal, trim4 down to trim0 |
| vlnggen | with .sv sources it writes a hidden file named .so and a folder _obj_dir, and exits 0 when the build fails | the Makefile renames the file and checks that it exists |
| vlnggen | it refuses to run beside a stale inputs.h | the Makefile empties build/logic first |
| adc_bridge | a crossing is seen at the next analog time point, not interpolated | the start-up figures are taken from vout, not from the ready flag |
| sky130 models | Cgs and Cgd operating-point values leave out the overlap capacitance | benches/blocks/pass.sp takes capacitances from a small-signal run |
| sky130 models | binned by width, so a mirror across bins has another threshold | every mirror uses units of one bin |
| sky130_fd_sc_hd | the cells' netlists carry no junction areas | listed in signoff/pending, the kit files are not edited |
| ngspice | a `>` inside a `let` expression is taken as output redirection | decks use `gt` |
| signoff sim | exits 1 when a row is missed, which a sweep below a row's point always does | the make targets of sweeps ignore its status, and their scripts fail unless every point of the sweep has a value |
| signoff sim | rows included from the locked limits run with the benches of any configuration that names them | benches/schematic.toml includes the limits for their corners, and its scripts read only its own rows |
| ngspice | eq is a comparison operator in control expressions, so v(eq) is a syntax error | the block benches name that net eq_i |
| ngspice | trapezoidal integration rings for hundreds of ns after a kit-cell edge, which shows as microamperes of false supply current | the ctrl bench runs with gear and reltol 1e-5 |
| ngspice | a later .param line replaces an earlier one of the same name | shared includes set no supply, and each deck or the corner's header sets it once |
| Magic's sky130 generators | under `units microns` they draw at the wrong scale and refuse their own contacts ("Mcon width must be at least 0.17um") | layout/core.tcl keeps Magic's own units and switches to microns only while it probes a generated cell |
| Magic | `select area` clips the selection to the box, so `select bbox` of a probe box gives the box's edge, not the shape's | the probe takes the gate pad's height from a thin box across the cell's middle, then its width from a box of that height |
| Magic's MIM generator | with nx and ny above 1 it joins the units of each column (top plates on metal4 between the rows, bottom plates through a metal4 strip over their edge) but not the columns | each column's plates drop to the channel's tracks, which join the columns |
| Magic | `writeall` also tries to write the empty cell (UNNAMED) that it starts with, and complains | layout/core.tcl deletes that cell first |
| signoff | the figures of a run on the extracted core are labelled 'schematic' in spec/values.csv and in the summary lines of `signoff sim` | listed in signoff/pending; `make shift` tells the runs apart by the decks, which name the core's source |
| OpenROAD 26Q2 | report_worst_slack takes no corner; with several corners in one session it reports only the worst over them | flow/timing.tcl loads one Liberty a session, and the flow bench runs it once for each corner |
| sky130_fd_sc_hd | at 1.60 V the ss library at -40 C is slower than the one at 100 C (setup slack 996.15 against 996.68 ns on the first routed trim_sar), and at 1.95 V the ff library at -40 C gives the lower hold slack (0.209 against 0.222 ns) | the flow's corners are ss at -40 C, 1.60 V and ff at -40 C, 1.95 V |
| ORFS | detailed routing leaves 5_route_drc.rpt empty when no violation is left | the flow bench counts its entries and requires the same count in the route step's metrics |
| signoff sim | `--at iload=0` names the run folders iload_0.0, while a row's own point "0" gives iload_0 | peakstep/curves.py names the no-load run as signoff writes it for its `--at` |
| signoff sim | `--at` replaces the loads of every row that the bench serves, so a row written for no load (supply_no_load) is judged at every load of a sweep and reads as missed in its log | `make light-load` ignores signoff's status, and its script reads the phase margins alone |
| ngspice | a .param named floor, one of its functions, stops the run with "Cannot compute substitute" | the sag deck names its level sag_to |
| sky130 models | pfet_01v8 at w 0.42 um and l 20 um fails BSIM4's parameter check at ss (Pclm negative) and the run aborts; pfet_01v8_lvt of that size and pfet_01v8 at w 0.5 um run | long pfet_01v8 devices are drawn 0.5 um wide or wider |
| signoff | a row's out_of_reach is read as a list of files, the records of its attempts; a list of sentences makes the row an error ("there is no file ...") | the gain-margin row that is missed carries no out_of_reach; its attempts stand in doc/notes/light_load_damping.md and its pending row |
| signoff | a figure far under its limit is taken for one printed without its unit's prefix and left unmeasured (ripple_mv of 0.073 against 2.4 mV in a run of two points) | the step_zero bench lists ripple_mv in as_printed |
| signoff | a row with samples and no corners runs its seeds only at the typical corner | the monitor's rows on seeds list all three corners |
| signoff run | a bench that no row uses is not run, and the run notes it ("not run, as no row uses them") | the supply floor bench in signoff/ldo.toml serves `make supply-floor` only |
| ngspice | a seed's mismatch draw depends on the run folder's .spiceinit (ngbehavior=hsa); a deck copied out of the folder draws other mismatch | scratch reruns of a seed copy .spiceinit beside the deck |
| ngspice | a kit device added anywhere before a block in the netlist moves that block's mismatch draw, so every seed is drawn anew (the and2 of ctrl moved the codes of seeds 1 to 7 at typical from 7, 15, 17, 20, 15, 15, 14 to 17, 13, 17, 16, 16, 19, 12) | new blocks are placed last in ldo; ctrl's and2 is where the logic needs it, and the figures on seeds are those of the new draw |
