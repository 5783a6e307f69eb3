# Windo

Windo is an add-on cell library for the SkyWater 130 nm high-density library (sky130_fd_sc_hd). It contains footed domino and compound-domino (CDL) cells and the test-clock cells that drive their footers, so that a block built from them can be tested for delay faults at a tenth of its functional clock by the evaluation-window scheme of "A DFT Technique for Low Frequency Delay Fault Testing in High Performance Digital Circuits" (Sections 3.1 to 3.5).

Every cell is drawn by the project's own layout generator from two hand-written sources: a transistor netlist in `cdl/` and a symbolic stick description in `sticks/`. The cells use the kit's 2.72 um row, unithd site, rails and well edges, so they abut the kit's cells and share its tap cells.

## Cells

| cell | function during evaluation | width (um) | state | datasheet |
|---|---|---|---|---|
| windo_dand2f_1 | X = A & B | 5.52 | layout, DRC, LVS, LEF, Liberty, Verilog | [windo_dand2f_1](doc/datasheets/windo_dand2f_1.md) |
| windo_dor2f_1 | X = A \| B | 5.52 | layout, DRC, LVS, LEF, Liberty, Verilog | [windo_dor2f_1](doc/datasheets/windo_dor2f_1.md) |
| windo_cdlao22_1 | X = (A & B) \| (C & D) | 23.92 | layout, DRC, LVS, LEF, Liberty, Verilog | [windo_cdlao22_1](doc/datasheets/windo_cdlao22_1.md) |
| windo_cdlao21_1 | X = (A & B) \| C | 24.38 | layout, DRC, LVS, LEF, Liberty, Verilog | [windo_cdlao21_1](doc/datasheets/windo_cdlao21_1.md) |
| windo_dmux2f_1 | X = S ? A1 : A0, S and SN dual rail | 6.44 | layout, DRC, LVS, LEF, Liberty, Verilog | [windo_dmux2f_1](doc/datasheets/windo_dmux2f_1.md) |
| windo_tclkdly_1 | Y1, Y2 = !A after tap delays 1 and 2 | 14.72 | layout, DRC, LVS, LEF, Liberty, Verilog | [windo_tclkdly_1](doc/datasheets/windo_tclkdly_1.md) |
| windo_tclkmux2_1 | footer clock selection (Table 1 of the reference paper) | 22.54 | layout, DRC, LVS, LEF, Liberty, Verilog | [windo_tclkmux2_1](doc/datasheets/windo_tclkmux2_1.md) |
| windo_cdlao22_2 | X = (A & B) \| (C & D), drive 2 | | not built | |
| windo_clkbuf_4 | clock buffer | | not built | |

Every dynamic cell precharges its output low while CLK is low. A state is legal when, while CLK is low, FCLK is low or at least one input of each stack is low. windo_dmux2f_1 adds two rules of its own: S and SN are never high together, and A0 and A1 are stable before CLK rises. [Timing and margins of the dynamic cells](doc/dynamic_timing.rst) gives the rules for their arcs and margins. signoff/pending lists everything that is not built or not met yet, with the reason.

The dynamic cells are sized to be faster than the kit's static cell of the nearest function on the arc that every stage after the first sees. [Windo cells beside the kit](doc/kit_comparison.md) sets their delay, energy and leakage beside the kit's, from one run of the characteriser on signoff's extraction of both (make lib JOBS=7 of 1eaa90f).

| cell | kit cell | slowest data arc, tt / ss (ps) | ratio tt / ss | CLK arc ratio tt / ss | width ratio |
|---|---|---|---|---|---|
| windo_dand2f_1 | and2_1 | 188.4 / 285.6 | 0.92 / 0.93 | 0.90 / 0.95 | 2.4 |
| windo_dor2f_1 | or2_1 | 176.4 / 258.1 | 0.61 / 0.55 | 0.67 / 0.61 | 2.4 |
| windo_cdlao22_1 | a22o_1 | 252.5 / 392.4 | 0.93 / 0.99 | 1.18 / 1.26 | 7.4 |
| windo_cdlao21_1 | a21o_1 | 240.8 / 372.7 | 1.07 / 1.16 | 1.47 / 1.57 | 8.8 |
| windo_dmux2f_1 | mux2_1 | 213.4 / 331.0 | 0.59 / 0.54 | 0.57 / 0.55 | 1.6 |

The speed is bought with width, energy and clock load. windo_dand2f_1 has a feedback inverter on its keeper and two footer fingers, and windo_cdlao22_1 has two legs to each stack, a common always-on pull-up under its NAND2 and a clock-bar nfet on X, at 33 devices against 10 in a22o_1, 5.3 times its energy per cycle and 7.9 fF on each of CLK and FCLK (windo_dand2f_1 sizing, windo_cdlao22_1 sizing). A first stage sees the CLK arc, on which windo_cdlao22_1 is 1.18 and 1.26 times a22o_1. windo_dor2f_1 and windo_dmux2f_1 replace gates whose kit versions are slow (or2_1 is a NOR2 of 0.42 um devices with two pfets in series, and an inverter; mux2_1 takes each data input through two 0.42 um devices in series in both networks, with an inverter for S and an output inverter), so a single dynamic node with the sizes of windo_dand2f_1 is 0.54 to 0.67 times their delay. windo_cdlao21_1 has the output stage of windo_cdlao22_1 and misses the speed target: 1.07 and 1.16 times a21o_1 on the data arc. The common pull-up that holds its all-high state within the rise-fall row sets most of that arc, and every sizing that held the row at both corners was slower than a21o_1 at ss (windo_cdlao21_1 sizing, What was tried). signoff/pending holds it. windo_tclkmux2_1 is 1.8 times three mux2_1 (4.14 um each). The generator gives every gate contact its own column of the middle band and long-channel keepers three sites each, which accounts for much of the width. No cell changed width when its pins gained access points and met2 left the cells. windo_tclkmux2_1 kept its 49 sites by a new stick and netlist: each group of transmission gates has its own complement inverter beside it (four in place of two), so that no complement runs the length of the cell, and one lane column gives TAP2 and CTRL1 room (without it the cell is 48 sites and does not route).

## Metal inside the cells

The kit's cells of the same row use li1 alone inside the cell, so a block router keeps every met1 and met2 track over them. Windo's cells hold no met2, and met1 only where the generator found no way on li1. `python3 tests/metal_area.py mag/*.mag` measures it from the released layouts, and the generator's log names the nets that take met1.

| cell | met1 besides the rails (um2) | met2 (um2) | nets on met1 | before the pins (met1, met2) |
|---|---|---|---|---|
| windo_cdlao21_1 | 5.88 | 0.00 | A, CLK, X, dyn1, dyn2, fb1, fb2, pullup, clkb | |
| windo_cdlao22_1 | 7.15 | 0.00 | A, D, CLK, X, dyn1, dyn2, fb1, fb2, pullup, clkb | 3.39, 0.76 |
| windo_dand2f_1 | 1.35 | 0.00 | dyn, fb, s2 | 0.62, 0.00 |
| windo_dmux2f_1 | 1.52 | 0.00 | dyn, fb, foot | |
| windo_dor2f_1 | 0.96 | 0.00 | CLK, fb, foot | |
| windo_tclkdly_1 | 0.63 | 0.00 | Y1, n2, n3 | 1.03, 0.00 |
| windo_tclkmux2_1 | 12.28 | 0.00 | every net but ctrl2_n_b | 12.37, 11.85 |

The figures before the pins are those of the layouts released on 40d580f, whose pins had no access point in a block (design review N5), and those of windo_dand2f_1 and windo_cdlao22_1 are of the cells before their resizing. windo_dor2f_1, windo_cdlao21_1 and windo_dmux2f_1 were drawn after the pins.

## Characterisation

`make lib` runs the characteriser, `python3 -m char`, on the netlist that `signoff extract signoff/windo.toml CELL` writes to build/extracted. It writes build/lib/windo__tt_025C_1v80.lib and build/lib/windo__ss_100C_1v60.lib for the built cells, and build/kit/kit__tt_025C_1v80.lib and kit__ss_100C_1v60.lib for the kit cells set beside them (sky130_fd_sc_hd__and2_1, or2_1, a22o_1, a21o_1, mux2_1, clkdlybuf4s50_1 and clkbuf_4, never released). `make verilog` writes build/verilog/CELL.v from the Liberty, and `make kit-comparison` writes doc/kit_comparison.md and doc/kit_comparison.csv. char/cells.toml gives each cell's stacks or functions, and the legal rule comes from signoff/windo.toml.

| item | value |
|---|---|
| corners | tt 1.80 V 25 C and ss 1.60 V 100 C, from signoff/windo.limits.toml, with the kit's combined models |
| input slews | 7 points, 10 ps to 1.5 ns, geometric, as the 20 to 80% time of a straight ramp |
| loads | 7 points, 0.5 fF to 60 fF, geometric, times the drive |
| thresholds | 50% for delay, 20% and 80% for slew |
| time step | 10 ps at most, Gear integration |
| energy | supply charge integrated by a meter in the circuit, less the standing current and the load's CV2 where the supply charges it |
| leakage | every legal state, the supply current after 6 ns of rest at ngspice's default gmin (1e-12 S), whose current is included |

ngspice is started once for each cell and corner. Every side state of an arc is an instance of the cell in the same circuit, and the arcs of a cell are packed into runs of equal width, so one transient measures every state of a group at one grid point and the largest delay is kept. A data pin of a dynamic cell evaluates X and then ripples it low in the same transient: CLK falls with FCLK held high and the pin falls as soon as CLK is low. The runs of all cells and corners are spread over `JOBS` processes (by default the count that `make -j` gives, else every core), the longest first, and each has its own folder under build/char. A run that stops, a measure that is missing and an output that ends more than 10% from its rail stop the characteriser with the cell, corner, arc and grid point, and no Liberty is left behind.

A dynamic cell's output is a state in Liberty (a statetable on CLK, FCLK and the data pins, and `function : "IQ"`), and CLK is a clock pin. Its arcs are these, as [Timing and margins of the dynamic cells](doc/dynamic_timing.rst) asks:

| arc | Liberty | state |
|---|---|---|
| evaluate from CLK and from FCLK | combinational_rise | the slowest state with one stack alone, FCLK switching with CLK |
| precharge from CLK falling | combinational_fall, one per evaluated state with its `when` | that state |
| evaluate from a data pin | combinational_rise | the slowest side state that keeps the pin deciding |
| precharge ripple from a data pin falling | combinational_fall, `when` CLK low, FCLK high and the stack partners high | the slowest state of the other stacks |

signoff's arcs check simulates every entry that one move of one input can make under the cell's legal rule. It can't reach the evaluate arc from CLK, the precharge arcs and the ripple arcs, because they need CLK and FCLK to move together or a state that legal forbids, and it says so in a note. tests/test_char_figures.py simulates one entry of each of these kinds at the middle slew and load in a deck of its own and holds the table to 2%. It does the same for the delays of the kit's and2_1, and holds its energy and one leakage state to 10%, because no check of signoff sees the kit's cells.

The Verilog model of a dynamic cell is a user-defined primitive written from the statetable. Each path of the specify block takes its delays from the 4th slew and 4th load entry of its tables (the slowest group where a pair has several), and a comment in the block says so. tests/test_char_verilog.py checks that every delay is that entry, and that each model compiles and simulates in Icarus Verilog with no warning.

The run of `make lib JOBS=7` on 1eaa90f, with windo_dor2f_1, windo_cdlao21_1 and windo_dmux2f_1 added, took 693 s of wall time and 2,990 s of CPU time (user and system, with the extraction of the new cells) for the seven cells and the seven kit cells at both corners, on a machine of 8 cores. The time of each cell and corner is that of its run folder, from the deck's writing to the last line of ngspice's log. The run of fc1ca02 on the first four cells is beside it.

| cell | arcs per corner | CPU s, tt and ss | on fc1ca02 |
|---|---|---|---|
| windo_dand2f_1 | 7 | 16, 22 | 22, 23 |
| windo_dor2f_1 | 9 | 27, 32 | |
| windo_cdlao22_1 | 17 | 389, 475 | 423, 506 |
| windo_cdlao21_1 | 13 | 164, 200 | |
| windo_dmux2f_1 | 14 | 78, 79 | |
| windo_tclkdly_1 | 2 | 14, 18 | 20, 19 |
| windo_tclkmux2_1 | 16 | 547, 672 | 610, 760 |
| the seven cells | 78 | 2,733 | |
| the seven kit cells | | 251 | |

The seven cells took 2,733 CPU seconds for 156 arcs, 17.5 s an arc. windo_tclkmux2_1 takes 45% of it: 40 transistors in each of 13 instances side by side, whose normal-mode pull-ups need up to 4.7 ns to settle at 60 fF. windo_cdlao22_1 and windo_cdlao21_1 take another 45% with 33 and 31 transistors and their wiring. Packing windo_cdlao22_1's FCLK group with its CLK group, in runs of 13 instances, had cost a third more (1,318 against 988 CPU s in a run of the cell alone), so groups that are quiet at different events never share a run. The two cells not built yet are projected from the built cell nearest in kind:

| cell | projected from | CPU s, tt and ss |
|---|---|---|
| windo_cdlao22_2 | windo_cdlao22_1, about 40 transistors | 1,040 |
| windo_clkbuf_4 | the kit's clkbuf_4 | 25 |

The nine cells come to about 3,800 CPU seconds (63 minutes) against the 35 of the budget, and about 4,050 with the kit cells. Bringing it down from the first runs took the grid and corners as they are and changed the work instead: one ngspice run for each cell and corner in place of one for each arc, the side states of an arc side by side in one circuit and its groups packed into runs of one width, the evaluate and ripple arcs of a data pin in one transient, a short settle for events that measure nothing, settling times sized per cell from the first runs, KLU for the larger circuits and device bypass outside the leakage runs. The overrun stands in signoff/pending.

## Set-up

Two commands, run from the repository's root:

    make          # installs what is missing (apt), builds the generator and every view under build/
    make check    # runs the unit tests and signoff on every configuration

`make release-views` copies the built views into the committed folders `mag/`, `lef/`, `lib/` and `verilog/`. Nothing else writes there, so signoff's `rebuilt` check catches a committed view that no longer matches its sources.

The project needs these tools on the machine: Magic, ngspice, Icarus Verilog, OpenROAD, the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off command. Only a run of `signoff run signoff/NAME.toml` whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failing item listed in signoff/pending.

## Layout generator

windo-gen places one gate column per site, with the diffusion contacts on the nodes between columns and every gate's poly contact in the band between the n and p rows. Neighbouring columns whose gates share a net share one contact through a poly bar. Where two devices of different width share a node, or where a diffusion strip breaks, the generator adds sites by itself. It routes on a grid of 0.23 um by 0.17 um, half the kit's li1 track pitch in each direction, over li1 and met1. A met1 step costs about twenty li1 steps and each mcon thirty, so met1 is taken only where li1 can't reach, and the generator's log names every net that takes it. No cell holds met2, so a block router keeps every met2 track over the cell.

Every signal pin is li1 and holds two access points for the block router: grid nodes on the kit's track grid (x = 0.23 + 0.46k um, y from 0.51 to 2.21 um in 0.34 um steps, where the via's met1 landing of 0.29 by 0.23 um keeps its spacing to the rails). The pin's net reaches them on li1, and no other net's met1 or mcon comes within spacing of the via there. The router chooses the two nodes as it routes the net, and a net that has met1 near them is routed again. The log gives each pin's two nodes. The kit's DRC and LVS decks, run by signoff, decide whether a cell is clean.

Each stage of the generator has a unit of its own in gen/src.

| unit | stage |
|---|---|
| stick | the stick API, net checks and strip parsing |
| cell_template | ports in the kit's order, wells, rails and the port and probe labels |
| place | column widths and positions, diffusion and its contacts, gate poly |
| poly_contacts | the search for a place for every poly contact |
| route_graph | the routing grid as a Boost graph, and the shapes of each edge |
| clearance | spacing per layer and the clash and nearness tests |
| route_price | the cost of each edge against drawn and routed shapes |
| route_search | A* from a net's tree to each terminal and to its pin's two access nodes, rip-up and history |
| route_notch | notch checks on a path and notch fill after routing |
| pins | the access nodes of a pin and the via landing other nets keep clear of |
| router | the route() entry point and its input checks |
| generate | placement, routing and pins of one cell, and the command line |
| magwriter | the .mag file |

### Folded devices

A device wider than its row allows (0.73 um for an nfet, 1.0 um for a pfet) is drawn as fingers. `column("out").fingers(4)` folds every device that the column is then given into four fingers of the given width, placed in the neighbouring columns out, out_f2, out_f3 and out_f4. The fingers are named as the netlists name parallel devices, so `nmos("XOUTN", "Ab", 0.65)` gives XOUTN, XOUTN_F2, XOUTN_F3 and XOUTN_F4, and each of them must be in the CDL. The count must be given before the column's devices. It is limited to 16, as many as each output device of the kit's clkbuf_16 has, so that a folded device is never wider than the output stage of the kit's widest clock buffer. A count outside 1 to 16 fails with the stick's file and line.

The fingers share their diffusion and alternate source and drain, and their gates are joined by one poly bar with one contact because they are neighbouring columns of one gate net. A strip names a folded device once, by its first finger, and the net written after it is the net on its right end. That net is the other side of the device when the count is odd, so a strip writes `VGND [XOUTN] X` for three fingers. When the count is even the right end is the left net again, and the other side is given inside the brackets, as in `VGND [XOUTN:X] VGND` for four fingers. The segment then goes on from the right end. A strip that names a finger other than the first, gives an even count without its other net, gives the other net of an odd count, or writes the wrong net on the right end fails with its file and line.

| fingers | strip | nets of the nodes, left to right |
|---|---|---|
| 1 | `VGND [XOUTN] X` | VGND, X |
| 2 | `VGND [XOUTN:X] VGND` | VGND, X, VGND |
| 3 | `VGND [XOUTN] X` | VGND, X, VGND, X |
| 4 | `VGND [XOUTN:X] VGND` | VGND, X, VGND, X, VGND |

Each node is a diffusion region of its own, and the router joins the regions of one net as it joins any other terminals of the net.

tests/cases/one_device.mag is the magwriter test's golden file, written by `build/gen/magwriter_test --write tests/cases/one_device.mag`. The test compares against it and never writes it.

## Folders

| folder | contents |
|---|---|
| gen/ | windo-gen, the C++17 layout generator (symbolic layer, router, .mag writer, rule table) and its unit tests |
| sticks/ | one stick description per cell |
| cdl/ | one transistor netlist per cell |
| magic/ | Magic scripts that write GDS and LEF |
| char/ | the characteriser, the Verilog writer and the kit comparison, with char/cells.toml |
| mag/, lef/, lib/, verilog/ | released views, copied from build/ by `make release-views` |
| benches/ | the cell benches that signoff's spec check runs (`benches/cell_bench.py`), and the sizing decks of the cells, each run by `python3 benches/corners.py benches/DIR/DECK.cir CORNER` in a run folder under build/benches |
| signoff/ | signoff configurations, the locked limits files and the pending list |
| tests/ | the router case suite (tests/cases, written by tests/write_cases.py), its rate gate, planted faults |
| doc/ | the design review table, the dynamic-timing rules and the sizing reports |

## CI

`.ci/run` prints signoff/pending, installs what is missing and runs `make check`: it builds the generator, every cell view and the router case suite, characterises the cells (`make lib`) and writes their Verilog models, runs the unit tests (ctest and pytest), runs signoff on signoff/windo.toml and signoff/cases.toml, and gates the case suite at 90% complete with tests/case_rate.py. signoff's spec check runs the cell bench of each built cell at tt and ss on its extraction (Cell benches in Timing and margins of the dynamic cells). signoff plants the faults swap_ac_cdlao22 (lvs of windo_cdlao22_1 must fail), no_keeper (the keeper of windo_dand2f_1 deleted, spec:keeper_noise_dand2f_1 must fail) and router_li1_spacing (drc of case01 must fail) in copies of the project. signoff can't match a drc fault's items to the clean ones (signoff/pending), so `tests/fault_items.py` reads both reports and fails unless case01 passes clean and fails with the fault.

`make check` also runs the pin-access test, `python3 tests/pin_access.py` on every built LEF. It places each cell in OpenROAD on sky130hd rows and tracks in all four orientations, at each of the 17 phases of the site against the met1 tracks and between two kit inverters, and runs the detailed router's pin access. A cell fails when a signal pin of any instance has fewer than two access points, or on any OpenROAD error or warning other than DRT-0349, which the platform's technology LEF raises on every run. The log and report of each cell are kept in build/pin_access/CELL.

On the released cells every signal pin has at least three access points in all four orientations. The least counts per pin, from `python3 tests/pin_access.py build/lef/*.lef` on 94621e5:

| cell | least access points per pin |
|---|---|
| windo_cdlao21_1 | A 4, B 10, C 4, CLK 24, FCLK 26, X 10 |
| windo_cdlao22_1 | A 4, B 10, C 4, D 3, CLK 16, FCLK 19, X 3 |
| windo_dand2f_1 | A 3, B 3, CLK 4, FCLK 3, X 4 |
| windo_dmux2f_1 | A0 3, A1 3, S 3, SN 3, CLK 4, FCLK 3, X 4 |
| windo_dor2f_1 | A 3, B 3, CLK 4, FCLK 3, X 4 |
| windo_tclkdly_1 | A 3, Y1 8, Y2 4 |
| windo_tclkmux2_1 | CTRL1 24, CTRL2 3, CLK 17, TAP1 7, TAP2 9, DLY 5, FT1 3, FT2 4 |

The views released on 40d580f fail the same test: dand2f CLK, cdlao22 A, C and D and tclkdly A have no access point, and cdlao22 FCLK and tclkmux2 FT1 have one.

The generator is compiled through ccache, keyed on paths relative to the checkout and blind to the locale, with its cache in build/ccache. signoff copies build/ with the project, so a fault build recompiles only the file its patch touches (the stick, or gen/src/clearance.cpp) and relinks. Each fault run held to one core with `taskset -c 1` took 218 s (swap_ac_cdlao22) and 211 s (router_li1_spacing) on f317c8a, where the copy compiled the generator from scratch, and 65 s and 37 s with the cache.

A run of `.ci/run` on a fresh clone of 96683b3, with the seven built cells, an empty HOME and held to 2 cores with `taskset -c 0,1`, took 2,789 s of wall time on 2026-12-21 on a machine shared with other runs. Its characterisation took 1,585 s, from the first deck written to the last line of ngspice's logs. The run of c674d8d, with the first four cells, took 1,409 s with 870 s of characterisation, and the run of 0033993, before the characteriser, took 523 s. The two cells still to be built add about 1,070 CPU s of characterisation (Characterisation), about 530 s on 2 cores, which brings such a run to about 3,300 s against the 60 minutes that CI allows.
