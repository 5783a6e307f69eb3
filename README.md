# Windo

Windo is an add-on cell library for the SkyWater 130 nm high-density library (sky130_fd_sc_hd). It contains footed domino and compound-domino (CDL) cells and the test-clock cells that drive their footers, so that a block built from them can be tested for delay faults at a tenth of its functional clock by the evaluation-window scheme of "A DFT Technique for Low Frequency Delay Fault Testing in High Performance Digital Circuits" (Sections 3.1 to 3.5).

Every cell is drawn by the project's own layout generator from two hand-written sources: a transistor netlist in `cdl/` and a symbolic stick description in `sticks/`. The cells use the kit's 2.72 um row, unithd site, rails and well edges, so they abut the kit's cells and share its tap cells.

## Cells

| cell | function during evaluation | width (um) | state |
|---|---|---|---|
| windo_dand2f_1 | X = A & B | 4.60 | layout, DRC, LVS, LEF |
| windo_cdlao22_1 | X = (A & B) \| (C & D) | 11.04 | layout, DRC, LVS, LEF |
| windo_tclkdly_1 | Y1, Y2 = !A after tap delays 1 and 2 | 14.72 | layout, DRC, LVS, LEF |
| windo_tclkmux2_1 | footer clock selection (Table 1 of the reference paper) | 22.54 | layout, DRC, LVS, LEF |
| windo_dor2f_1 | X = A \| B | | not built |
| windo_cdlao22_2 | X = (A & B) \| (C & D), drive 2 | | not built |
| windo_cdlao21_1 | X = (A & B) \| C | | not built |
| windo_dmux2f_1 | X = S ? A1 : A0, S and SN dual rail | | not built |
| windo_clkbuf_4 | clock buffer | | not built |

Every dynamic cell precharges its output low while CLK is low. A state is legal when, while CLK is low, FCLK is low or at least one input of each stack is low. doc/dynamic_timing.rst gives the rules for their arcs and margins. signoff/pending lists everything that is not built or not met yet, with the reason.

The cells are wider than the kit's cells of the nearest function: windo_dand2f_1 is 2.0 times and2_1 (2.30 um), windo_cdlao22_1 3.4 times a22o_1 (3.22 um), and windo_tclkmux2_1 1.8 times three mux2_1 (4.14 um each). The generator gives every gate contact its own column of the middle band and long-channel keepers three sites each, which accounts for most of it. Delay and energy against the kit come with the characteriser. No cell changed width when its pins gained access points and met2 left the cells. windo_tclkmux2_1 kept its 49 sites by a new stick and netlist: each group of transmission gates has its own complement inverter beside it (four in place of two), so that no complement runs the length of the cell, and one lane column gives TAP2 and CTRL1 room (without it the cell is 48 sites and does not route).

## Metal inside the cells

The kit's cells of the same row use li1 alone inside the cell, so a block router keeps every met1 and met2 track over them. Windo's cells hold no met2, and met1 only where the generator found no way on li1. `python3 tests/metal_area.py mag/*.mag` measures it from the released layouts, and the generator's log names the nets that take met1.

| cell | met1 besides the rails (um2) | met2 (um2) | nets on met1 | before the pins (met1, met2) |
|---|---|---|---|---|
| windo_cdlao22_1 | 2.36 | 0.00 | CLK, dyn2, fb1, fb2 | 3.39, 0.76 |
| windo_dand2f_1 | 0.19 | 0.00 | X | 0.62, 0.00 |
| windo_tclkdly_1 | 0.63 | 0.00 | Y1, n2, n3 | 1.03, 0.00 |
| windo_tclkmux2_1 | 12.28 | 0.00 | every net but ctrl2_n_b | 12.37, 11.85 |

The figures before the pins are those of the layouts released on 40d580f, whose pins had no access point in a block (design review N5).

## Set-up

Two commands, run from the repository's root:

    make          # installs what is missing (apt), builds the generator and every view under build/
    make check    # runs the unit tests and signoff on every configuration

`make release-views` copies the built views into the committed folders `mag/` and `lef/`. Nothing else writes there, so signoff's `rebuilt` check catches a committed view that no longer matches its sources.

The project needs these tools on the machine: Magic, ngspice, the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off command. Only a run of `signoff run signoff/NAME.toml` whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failing item listed in signoff/pending.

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

tests/cases/one_device.mag is the magwriter test's golden file, written by `build/gen/magwriter_test --write tests/cases/one_device.mag`. The test compares against it and never writes it.

## Folders

| folder | contents |
|---|---|
| gen/ | windo-gen, the C++17 layout generator (symbolic layer, router, .mag writer, rule table) and its unit tests |
| sticks/ | one stick description per cell |
| cdl/ | one transistor netlist per cell |
| magic/ | Magic scripts that write GDS and LEF |
| mag/, lef/ | released views, copied from build/ by `make release-views` |
| benches/ | schematic sizing decks of the cells, each run by `python3 benches/corners.py benches/DIR/DECK.cir CORNER` in a run folder under build/benches |
| signoff/ | signoff configurations, the locked limits files and the pending list |
| tests/ | the router case suite (tests/cases, written by tests/write_cases.py), its rate gate, planted faults |
| doc/ | the design review table, the dynamic-timing rules and the sizing reports |

## CI

`.ci/run` prints signoff/pending, installs what is missing and runs `make check`: it builds the generator, every cell view and the router case suite, runs the unit tests (ctest and pytest), runs signoff on signoff/windo.toml and signoff/cases.toml, and gates the case suite at 90% complete with tests/case_rate.py. signoff plants the faults swap_ac_cdlao22 (lvs of windo_cdlao22_1 must fail) and router_li1_spacing (drc of case01 must fail) in copies of the project. signoff can't match a drc fault's items to the clean ones (signoff/pending), so `tests/fault_items.py` reads both reports and fails unless case01 passes clean and fails with the fault.

`make check` also runs the pin-access test, `python3 tests/pin_access.py` on every built LEF. It places each cell in OpenROAD on sky130hd rows and tracks in all four orientations, at each of the 17 phases of the site against the met1 tracks and between two kit inverters, and runs the detailed router's pin access. A cell fails when a signal pin of any instance has fewer than two access points, or on any OpenROAD error or warning other than DRT-0349, which the platform's technology LEF raises on every run. The log and report of each cell are kept in build/pin_access/CELL.

On the released cells every signal pin has at least three access points in all four orientations. The least counts per pin, from the CI run of 2026-12-21:

| cell | least access points per pin |
|---|---|
| windo_cdlao22_1 | A 3, B 3, C 3, D 3, CLK 14, FCLK 4, X 3 |
| windo_dand2f_1 | A 4, B 4, CLK 3, FCLK 3, X 6 |
| windo_tclkdly_1 | A 3, Y1 8, Y2 4 |
| windo_tclkmux2_1 | CTRL1 24, CTRL2 3, CLK 17, TAP1 7, TAP2 9, DLY 5, FT1 3, FT2 4 |

The views released on 40d580f fail the same test: dand2f CLK, cdlao22 A, C and D and tclkdly A have no access point, and cdlao22 FCLK and tclkmux2 FT1 have one.

The generator is compiled through ccache, keyed on paths relative to the checkout and blind to the locale, with its cache in build/ccache. signoff copies build/ with the project, so a fault build recompiles only the file its patch touches (the stick, or gen/src/clearance.cpp) and relinks. Each fault run held to one core with `taskset -c 1` took 218 s (swap_ac_cdlao22) and 211 s (router_li1_spacing) on f317c8a, where the copy compiled the generator from scratch, and 65 s and 37 s with the cache.

A run of `.ci/run` on a fresh clone of 0033993, with an empty HOME and held to 2 cores with `taskset -c 0,1`, took 523 s of wall time on 2026-12-21. In it the pin-access test took 167 s for the four cells (OpenROAD time, summed), and signoff's fault runs took 25 s (windo) and 11 s (cases). The run of 40d580f took 472 s.
