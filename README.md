# Windo

Windo is an add-on cell library for the SkyWater 130 nm high-density library (sky130_fd_sc_hd). It contains footed domino and compound-domino (CDL) cells and the test-clock cells that drive their footers, so that a block built from them can be tested for delay faults at a tenth of its functional clock by the evaluation-window scheme of "A DFT Technique for Low Frequency Delay Fault Testing in High Performance Digital Circuits" (Sections 3.1 to 3.5).

Every cell is drawn by the project's own layout generator from two hand-written sources: a transistor netlist in `cdl/` and a symbolic stick description in `sticks/`. The cells use the kit's 2.72 um row, unithd site, rails and well edges, so they abut the kit's cells and share its tap cells.

## Cells

| cell | function during evaluation | state |
|---|---|---|
| windo_dand2f_1 | X = A & B | layout, DRC, LVS, LEF |
| windo_cdlao22_1 | X = (A & B) \| (C & D) | layout, DRC, LVS, LEF |
| windo_dor2f_1 | X = A \| B | not built |
| windo_cdlao22_2 | X = (A & B) \| (C & D), drive 2 | not built |
| windo_cdlao21_1 | X = (A & B) \| C | not built |
| windo_dmux2f_1 | X = S ? A1 : A0, S and SN dual rail | not built |
| windo_tclkdly_1 | two delayed inverted taps of A | not built |
| windo_tclkmux2_1 | footer clock selection (Table 1 of the reference paper) | not built |
| windo_clkbuf_4 | clock buffer | not built |

Every dynamic cell precharges its output low while CLK is low. A state is legal when, while CLK is low, FCLK is low or the inputs of each stack are low. signoff/pending lists everything that is not built or not met yet, with the reason.

## Set-up

Two commands, run from the repository's root:

    make          # installs what is missing (apt), builds the generator and every view under build/
    make check    # runs the unit tests and signoff on every configuration

`make release-views` copies the built views into the committed folders `mag/` and `lef/`. Nothing else writes there, so signoff's `rebuilt` check catches a committed view that no longer matches its sources.

The project needs these tools on the machine: Magic, ngspice, the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off command. Only a run of `signoff run signoff/NAME.toml` whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failing item listed in signoff/pending.

## Layout

| folder | contents |
|---|---|
| gen/ | windo-gen, the C++17 layout generator (symbolic layer, router, .mag writer, rule table) and its unit tests |
| sticks/ | one stick description per cell |
| cdl/ | one transistor netlist per cell |
| magic/ | Magic scripts that write GDS and LEF |
| mag/, lef/ | released views, copied from build/ by `make release-views` |
| signoff/ | signoff configurations, the locked limits files and the pending list |
| tests/ | cases written by the project, fixtures taken from elsewhere, planted faults |
| doc/ | the design review table and reports |

## CI

`.ci/run` prints signoff/pending, installs what is missing and runs `make check`.
