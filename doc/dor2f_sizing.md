# windo_dor2f_1 sizing

windo_dor2f_1 is a footed domino OR2. While CLK is low an hvt pfet precharges the dynamic node dyn and the output inverter holds X low. While CLK is high, A or B discharges dyn through its own nfet into the shared node foot and through the footer on FCLK, and X rises. A small feedback inverter drives fb = !dyn, and a long-channel hvt pfet keeper on fb holds dyn high when neither input is high. Both stacks share the one dynamic node, so the cell table gives `stacks = [["A"], ["B"]]` with `nodes = 1`.

The speed target is loose for this cell. Its data arcs are 0.55 to 0.61 times the slowest arc of sky130_fd_sc_hd__or2_1, so the sizes were chosen for the rise-fall row, which is the hard one. The state A = B = 1 evaluates faster than one input alone, and evaluation slows more than precharge from tt to ss. The sizes therefore put the tt row at its worst in A = B = 1 and the ss row at its worst with one input, with about six points of margin in each.

## Ports

| Port | Direction | Function |
|---|---|---|
| A, B | input | X rises when either is high |
| CLK | input | precharge clock, X is low while CLK is low |
| FCLK | input | footer clock |
| VGND, VNB, VPB, VPWR | supply | kit rails and wells |
| X | output | A \| B once CLK and FCLK are high |

The legal states are `CLK | !FCLK | !(A | B)`, as in signoff/windo.toml.

## Devices

| Device | Connection | W (um) | L (um) | Reason |
|---|---|---|---|---|
| XPRECHARGE | pfet_01v8_hvt, dyn to VPWR, gate CLK | 0.97 | 0.15 | sets the precharge delay with XOUTN, at the width of XOUTP so that no width step costs a site |
| XA, XB | nfet_01v8, dyn to foot, gates A and B | 0.68 | 0.15 | wider than the footer, so the footer sets most of the stack resistance and A = B = 1 is only 3% to 7% faster than one input |
| XFOOTER | nfet_01v8, foot to VGND, gate FCLK | 0.55 | 0.15 | one finger under both inputs |
| XOUTP | pfet_01v8_hvt, output inverter | 0.97 | 0.15 | as in windo_dand2f_1 |
| XOUTN | nfet_01v8, output inverter | 0.50 | 0.15 | narrow enough that precharge is the slower edge at tt |
| XFEEDBACKP, XFEEDBACKN | feedback inverter dyn to fb | 0.42 / 0.42 | 0.15 | Added. It drives the keeper's gate, so that X carries no keeper gate and the keeper slows evaluation by less than 10%. |
| XKEEPER | pfet_01v8_hvt, dyn to VPWR, gate fb | 0.42 | 1.0 | as in windo_dand2f_1, a length that runs at tt, ss and ff (Cell sizing, Keeper length) |

Every pfet is hvt. The CDL (cdl/windo_dor2f_1.cdl) carries the written reasons of the two devices that the architecture does not name.

## Layout

The stick (sticks/windo_dor2f_1.cpp) has six columns: the output inverter, the precharge pfet alone, the footer under the keeper, A, B, and the feedback inverter after a break in the n strip. The n strip runs X, VGND, foot, dyn, foot, then VGND and fb after the break, so foot is drawn twice and joined by the router. The precharge pfet has a column of its own because the generator found no room for the poly contacts of A and CLK in one column. The generator log shows CLK, fb and foot on met1.

| Figure | Value |
|---|---|
| Width | 5.52 um (12 sites), against 2.30 um (5 sites) for or2_1 |
| Area | 15.01 um2 |
| met1 inside the cell, besides the rails | 0.96 um2 (`python3 tests/metal_area.py build/mag/windo_dor2f_1.mag`) |
| Least access points per pin | A 3, B 3, CLK 4, FCLK 3, X 4 (`python3 tests/pin_access.py build/lef/windo_dor2f_1.lef`) |
| Wiring capacitance of signoff's extraction | 6.66 fF |

`signoff run signoff/windo.toml --only drawn` on 95b673e passes every item of windo_dor2f_1: drc, abutment (rows_2.72um), lvs with 9 devices and 9 ports, port order, pex, lef (cover, pins, size) and original. The four committed layouts were rebuilt unchanged, because the generator was not touched.

## Runs

The decks run from the project root with `python3 benches/corners.py benches/sizing/<deck>.cir <corner>`. The delay deck drives CLK and FCLK from one source with the middle ramp of benches/stimulus.cir (122.5 ps from 20% to 80%) and loads X with 5.48 fF. Data arcs rise 0.7 ns after CLK with the other input low. The keeper slowdown compares each evaluate delay with that of the same cell without its keeper device. In the schematic deck XKEEPER is altered to a multiplier of 1e-6, and in the extracted deck the keeper line is removed from a copy of the extraction, written by

    awk 'BEGIN { found = 0 } $1 ~ /^X/ && $3 == "fb" && ($2 == "dyn" || $4 == "dyn") { found++; next }
         { sub(/windo_dor2f_1/, "windo_dor2f_1_nokeeper"); print } END { exit found != 1 }' \
        build/extracted/windo_dor2f_1.spice > build/extracted/windo_dor2f_1_nokeeper.spice

The keeper margins and the precharge level come from the cell bench (benches/cell_bench.py), which signoff runs on the schematic with `signoff sim signoff/windo.toml dor2f_1 --corner <tt|ss> --schematic` and on its own extraction without `--schematic`.

| Deck or command | Netlist | Figures |
|---|---|---|
| benches/sizing/dor2f_delay.cir | cdl/windo_dor2f_1.cdl | CLK arcs per state, data arcs, keeper slowdown, cost of the whole keeping circuit |
| benches/sizing/dor2f_delay_extracted.cir | build/extracted/windo_dor2f_1.spice and its copy without the keeper, or2_1 from build/extracted | the same, with or2_1's slowest arc |
| benches/sizing/dor2f_share_extracted.cir | the same | the worst charge-sharing case of the bench in a deck of its own |
| `signoff sim ... --schematic` | the CDL | the four specification rows |
| `signoff sim ...` | signoff's extraction | the four specification rows |
| `python3 -m char --only windo_dor2f_1 sky130_fd_sc_hd__or2_1 --jobs 2 --out /tmp/dor2f-lib --kit-out /tmp/dor2f-kit` | signoff's extraction | Liberty of both cells |

The device sizes of every run are those of 95b673e. The decks were committed in a14afd8 and run again on b55daf1, whose cell sources differ from 95b673e only in a comment of the stick, with the same figures. `make lib JOBS=2` of b55daf1 gave the same middle-point figures for both cells as the characteriser run of 95b673e. `make views` and `signoff extract signoff/windo.toml windo_dor2f_1` come before the extracted runs, and `signoff extract signoff/windo.toml sky130_fd_sc_hd__or2_1` writes the kit cell's netlist.

## Rise and fall per evaluating state

Delays are from 50% of CLK to 50% of X in ps, and the skew is the difference as a share of the smaller delay (limit 15%).

| State | Corner | Schematic evaluate | Schematic precharge | Schematic skew | Extracted evaluate | Extracted precharge | Extracted skew |
|---|---|---|---|---|---|---|---|
| A = 1, B = 0 | tt | 168.1 | 171.4 | 2.0% | 190.8 | 193.3 | 1.3% |
| A = B = 1 | tt | 163.7 | 178.1 | 8.8% | 183.0 | 200.1 | 9.3% |
| A = 1, B = 0 | ss | 249.3 | 234.2 | 6.5% | 285.7 | 266.0 | 7.4% |
| A = B = 1 | ss | 236.2 | 243.0 | 2.9% | 266.7 | 275.1 | 3.1% |
| A = 1, B = 0 | ff | 128.3 | 139.8 | 8.9% | | | |
| A = B = 1 | ff | 126.7 | 145.8 | 15.1% | | | |

A = 0, B = 1 gives the same delays as A = 1, B = 0 within 0.1 ps. Precharge is slower in A = B = 1, where both inputs join dyn to foot while the footer turns off.

## Keeper slowdown

The rule's figure removes the keeper device alone, and the feedback inverter stays in both netlists, as in windo_dand2f_1 sizing. The last row gives the cost of the whole keeping circuit, with the feedback inverter removed as well, for comparison.

| Figure | tt | ss | ff |
|---|---|---|---|
| Schematic, A alone | 8.1% | 8.5% | 8.9% |
| Schematic, A = B = 1 | 6.8% | 6.9% | 8.0% |
| Extracted, A alone (B alone the same) | 7.1% | 7.8% | |
| Extracted, A = B = 1 | 5.8% | 6.3% | |
| Schematic, keeper and feedback inverter removed, A alone | 16.8% | 17.6% | 18.3% |

## Keeper margins and precharge

| Figure | Schematic tt | Schematic ss | Extracted tt | Extracted ss |
|---|---|---|---|---|
| Output inverter threshold (mV) | 810 | 751 | 810 | 751 |
| Feedback inverter threshold (mV) | 783 | 719 | 783 | 719 |
| keeper_share (mV, above 0) | 858 | 719 | 829 | 699 |
| keeper_noise (mV, above 0) | 665 | 701 | 665 | 701 |
| precharge (% of VDD, at most 10) | 0.014 | 0.022 | 0.021 | 0.033 |
| skew (%, at most 15) | 8.8 | 7.5 | 9.2 | 8.4 |

Both keeper margins are taken to the output inverter's threshold, the higher of the two. The noise margin is set by A and B at 40% of VDD together (dyn at 1.475 V at tt and 1.452 V at ss on the extraction), and one input alone leaves dyn 156 mV (tt) and 72 mV (ss) higher. The highest X with CLK low came with A = B = 0 and FCLK high.

The charge-sharing search runs 24 pairs. With FCLK switching with CLK, the only non-evaluating present vector is A = B = 0, and dyn does not move. Every droop comes from the window histories, in which FCLK falls while CLK is high and then an input rises. The footer has discharged foot during the window (to -81 mV, where its drain couples below ground as it turns off), so the rising input shares dyn with foot, which carries the source diffusions of both input devices and the footer's drain. The worst pair at both corners is a window with the previous inputs falling after CLK, followed by B rising alone (dyn at 1.639 V at tt and 1.450 V at ss). The previous vector moves the result by under 1 mV, because the window empties foot whatever it held. A alone is 6 mV better than B on the extraction, while the schematic gives both the same figure, so the difference comes from the layout. In the schematic the previous inputs falling with CLK are worse by under 0.2 mV. A and B rising together droop 70 mV less than one input. By reading the circuit, two rising gates couple twice the charge into dyn, but this was not run down.

## Second simulation

`dor2f_share_extracted.cir` writes the worst case out as a deck of its own on the extraction: FCLK rises with CLK and falls 0.1 ns after its ramp, then the input rises. It gives the lowest dyn below, next to the bench's worst pair with the previous inputs falling with CLK, which is the history the deck copies.

| Lowest dyn (V) | tt | ss |
|---|---|---|
| Deck, B alone | 1.641 | 1.452 |
| Bench, window at fall, B alone | 1.640 | 1.452 |
| Deck, A alone | 1.647 | 1.458 |
| Deck, A and B | 1.713 | 1.517 |
| Deck, B alone, keeper line removed | 1.575 | 1.388 |

The skew was also taken from the characteriser's own tables at the middle point. At ss its CLK evaluate arc (the slowest state with one input) is 285.9 ps and its precharge arc with A = 1, B = 0 is 265.8 ps, which gives 7.6%. The bench gave 8.4% for the same state (288.2 ps against 265.8 ps). The bench's skew deck run again alone with ngspice gives 285.8 ps, and gives 288.2 ps once `set ngbehavior=hsa` is added to its .spiceinit, which is the compatibility mode that signoff's ngspice log reports. The 2.3 ps between the two figures is therefore the simulator setting and not the circuit. At tt the bench's worst state (A = B = 1) is 183.3 ps against 200.1 ps, and the characteriser's precharge arc for A = B = 1 is also 200.1 ps.

## Against sky130_fd_sc_hd__or2_1

Both cells were characterised on signoff's extraction of 95b673e by the characteriser command of Runs, and compared by `python3 -m char.compare` with `--cells` given a copy of the two cells' entries of char/cells.toml.

| Figure | tt | ss |
|---|---|---|
| Slowest data arc, A or B to X rising (ps) | 176.4 | 258.1 |
| or2_1 slowest arc, either edge (ps) | 287.3 | 469.3 |
| Data arc ratio | 0.61 | 0.55 |
| Evaluate arc from CLK (ps) | 191.4 | 285.9 |
| CLK arc ratio | 0.67 | 0.61 |
| Evaluate arc from FCLK (ps) | 187.5 | 279.6 |
| Energy of one rise and fall, with the input pins (fJ) | 59.5 | 47.6 |
| or2_1 energy (fJ) | 25.7 | 20.5 |
| Leakage, mean over states (nW) | 0.0217 | 0.0253 |
| or2_1 leakage (nW) | 0.0114 | 0.0150 |

The extracted delay deck agrees: data arcs of 176.0 ps (tt) and 257.9 ps (ss) against or2_1's 288.5 ps and 470.9 ps, the fall from A in each case.

| Input capacitance at tt (fF) | windo_dor2f_1 | or2_1 |
|---|---|---|
| A | 1.39 | 1.59 |
| B | 1.40 | 1.58 |
| CLK | 1.65 | |
| FCLK | 1.07 | |

## What was tried

The first sizes came from a scratch sweep of the schematic with estimated diffusion areas and no wiring, at tt and ss, with the CLK arcs of A alone and A = B = 1 and the keeper slowdown. The script is not in the project. Widths are in um.

| Precharge | XA, XB | Footer | XOUTP | XOUTN | tt skew | ss skew | Note |
|---|---|---|---|---|---|---|---|
| 0.97 | 0.68 | 2 x 0.68 | 0.97 | 0.68 | 38.1% | 26.8% | the windo_dand2f_1 sizes, precharge far the slower edge |
| 1.5 | 0.68 | 2 x 0.68 | 0.97 | 1.0 | 6.1% | 24.4% | evaluation slows 1.51 times from tt to ss, precharge 1.29 times |
| 1.2 | 1.0 | 2 x 0.68 | 0.70 | 0.90 | 6.4% | 13.9% | wide inputs over the footer, but two fingers per input |
| 1.2 | 0.68 | 2 x 0.68 | 0.97 | 1.4, L = 0.3 | 13.2% | 14.3% | a long XOUTN did not slow precharge more at ss |
| 1.2 | 0.68 | 2 x 0.68 | 0.70 (pfet_01v8) | 0.90 | 19.1% | 9.8% | a standard-Vt XOUTP narrowed the tt to ss gap only from 1.15 to 1.12 |
| 0.9 | 0.68 | 2 x 0.42 | 0.97 | 0.65 | 22.8% | 10.8% | two footer fingers, precharge the slower edge |
| 0.97 | 0.68 | 2 x 0.42 | 0.97 | 0.75 | 14.7% | 8.9% | |
| 0.97 | 0.68 | 2 x 0.42 | 0.97 | 0.90 | 10.5% | 13.7% | the best balance found with two footer fingers |
| 0.85 | 0.68 | 0.55 | 0.97 | 0.62 | 9.7% | 7.0% | balanced, but a 0.85 um precharge costs a site for its width step |
| 0.97 | 0.68 | 0.55 | 0.97 | 0.50 | 8.8% | 6.5% | the cell |

A column with XA under the precharge pfet left no room for both poly contacts, at precharge widths from 0.70 to 0.85 um and XA widths from 0.55 to 0.68 um. Two footer fingers of 0.42 um would remove the break in the n strip. Over 0.68 um inputs they make A = B = 1 up to 7% faster than one input at ss, against 5% with the single footer, and XOUTN from 0.62 to 1.1 um found no balance better than 10.5% at tt with 13.7% at ss. Their layout was not drawn.

## Signoff's bench

The cell bench gave these figures on signoff's extraction with `signoff sim signoff/windo.toml dor2f_1 --corner tt` (and `--corner ss`) on 95b673e.

| Row | tt | ss | Limit |
|---|---|---|---|
| precharge_dor2f_1 (% of VDD) | 0.021 | 0.033 | at most 10 |
| keeper_share_dor2f_1 (mV) | 829 | 699 | above 0 |
| keeper_noise_dor2f_1 (mV) | 665 | 701 | above 0 |
| skew_dor2f_1 (%) | 9.2 | 8.4 | at most 15 |

The worst skew is A = B = 1 at tt (183.3 ps against 200.1 ps) and one input alone at ss (288.2 ps against 265.8 ps).

`signoff run signoff/windo.toml --only liberty,logic,arcs` on b55daf1, after `make lib JOBS=2` and `make verilog`, passed every liberty (11), logic (4) and arcs (27) item of the cell.

## Open

- At ff, outside the row's corners, the schematic gives 15.1% for A = B = 1.
- The cell is 2.4 times the area of or2_1 and uses 2.3 times its energy per cycle. The speed margin (0.55 to 0.61) could buy a smaller cell, but every size change moves the rise-fall balance, which has about six points of margin.
- The rule's keeper slowdown leaves the feedback inverter in place. The whole keeping circuit costs 16.8% (tt) and 17.6% (ss) of the CLK arc in the schematic.
- The leakage figures are taken at ngspice's default gmin. For the state A = B = 0 with CLK high at tt, signoff's arcs check gives 19.9 pW at that gmin and 6.8 pW at 1e-15 S, so gmin carries about two thirds of the figure, as it does for the other cells.
