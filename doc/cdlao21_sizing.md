# windo_cdlao21_1 sizing

windo_cdlao21_1 gives X = (A & B) | C during evaluation. It is the carry-generate cell of the slice (G = g1 + p1 g0 with A = p1, B = g0, C = g1). Node dyn1 is precharged by two pfet_01v8_hvt devices on CLK and discharged by two legs of three nfet_01v8 devices (A, B and a footer on FCLK). Node dyn2 has its own precharge pair and two legs of two nfet_01v8 devices (C and a footer on FCLK). A feedback inverter on each node (fb1, fb2) drives a long-channel keeper. The output gate is the NAND2 of windo_cdlao22_1 sizing, with both pull-ups under one always-on pfet (node pullup) and an nfet from X to VGND on an in-cell CLK inverter (node clkb). Schematic runs showed that the cell needs both additions, because the C stack is one device shorter than the A B stack and all three inputs high evaluates much faster than either stack alone (Rise and fall per evaluating state).

All devices are at L = 0.15 um unless the table gives another length. Every pfet is hvt, because the layout generator draws pfets in the hvt implant only.

## Ports

| Port | Direction | Function |
|---|---|---|
| A, B | input | first stack, X rises when both are high |
| C | input | second stack, X rises when it is high |
| CLK | input | precharge clock, X is low while CLK is low |
| FCLK | input | footer clock of both stacks |
| VGND, VNB, VPB, VPWR | supply | kit rails and wells |
| X | output | (A & B) \| C once CLK and FCLK are high |

The cell is legal when `CLK | !FCLK | !((A & B) | C)` holds.

## Devices

| Device | Connection | W (um) | L (um) | Reason |
|---|---|---|---|---|
| XA, XB, XFOOTER1 and XA_F2, XB_F2, XFOOTER1_F2 | nfet_01v8 legs dyn1, s1a, s1b, VGND and dyn1, s1c, s1d, VGND, gates A, B, FCLK | 0.65 each | 0.15 | as in windo_cdlao22_1, two legs at the widest leg the generator routes in this row |
| XC, XFOOTER2 and XC_F2, XFOOTER2_F2 | nfet_01v8 legs dyn2, s2a, VGND and dyn2, s2b, VGND, gates C, FCLK | 0.65 each | 0.15 | One leg made C the slowest data input, a fifth slower than with two legs in the first sweep. With two legs C stays 11% faster than B after extraction. |
| XPRECHARGE1, XPRECHARGE1_F2 | pfet_01v8_hvt, dyn1 to VPWR, gate CLK | 0.63 each | 0.15 | The pair sets the balance between the all-high state at tt and A = B = 1 at ss after extraction (What was tried). A 0.7 um pair left X at 0.90 VDD in the fight with a held-on stack at ss with XCLEAR at 3.5 um. |
| XPRECHARGE2, XPRECHARGE2_F2 | pfet_01v8_hvt, dyn2 to VPWR, gate CLK | 0.55 each | 0.15 | Narrower than the dyn1 pair, so that the states with C high, whose evaluation is the slower edge, do not precharge much sooner than A = B = 1. |
| XFEEDBACKP1, XFEEDBACKN1, XFEEDBACKP2, XFEEDBACKN2 | inverters dyn1 to fb1 and dyn2 to fb2 | 0.42 / 0.42 | 0.15 | smallest devices, they load the dynamic node only |
| XKEEPER1, XKEEPER2 | pfet_01v8_hvt, dyn1 or dyn2 to VPWR, gates fb1 and fb2 | 0.42 | 0.75 | as in windo_cdlao22_1 |
| XPULLUP, XPULLUP_F2 | pfet_01v8_hvt, VPWR to pullup, gate VGND | 0.80 each | 0.15 | Added. With A, B and C high both NAND2 pull-ups share its current, so X rises 12% to 17% sooner than with one stack after extraction, against 17% to 28% with a plain NAND2 in the schematic. With 0.65 um, as in windo_cdlao22_1, and XCLEAR at 3.5 um the data arcs were 5% slower (c499ce7). |
| XNANDP1, XNANDP1_F2 | pfet_01v8_hvt, pullup to X, gate dyn1 | 0.80 each | 0.15 | NAND2 pull-up of dyn1 |
| XNANDP2, XNANDP2_F2 | pfet_01v8_hvt, pullup to X, gate dyn2 | 0.95 each | 0.15 | With C alone, X also charges nx through XNANDN1, as in windo_cdlao22_1. |
| XNANDN1 | nfet_01v8, X to nx, gate dyn1 | 0.63 | 0.15 | NAND2 pull-down. It moves the same balance as the dyn1 precharge pair (What was tried). |
| XNANDN2 | nfet_01v8, nx to VGND, gate dyn2 | 0.65 | 0.15 | NAND2 pull-down |
| XCLOCKP, XCLOCKN | inverter CLK to clkb | 1.00 / 0.65 | 0.15 | Added. It drives the gate of XCLEAR. |
| XCLEAR | nfet_01v8, X to VGND, gate clkb | 0.42 | 5.0 | Added. It pulls X low as soon as CLK falls, and its long channel slows precharge from tt to ss as the evaluate path slows. Its length keeps X above 0.95 VDD at tt and ss after extraction in the fight with a held-on stack. With the 0.8 um pull-up, 3.5 um gave 21.6% at tt and 5.0 um 12.1% in the netlist. |

The cell has 31 devices, against 33 in windo_cdlao22_1 and 8 in sky130_fd_sc_hd__a21o_1.

## Layout

The stick (sticks/windo_cdlao21_1.cpp) follows windo_cdlao22_1. The A B stack is at the left edge and the C stack, mirrored, at the right edge, each with its legs meeting at the dynamic node. Each node's feedback inverter, keeper and precharge pair follow towards the middle, and the output stage sits between the two nodes. The generator routed it without a change, in 2 rip-up passes.

| Figure | Value |
|---|---|
| Width | 24.38 um (53 sites), against 23.92 um for windo_cdlao22_1 and 2.76 um for a21o_1 |
| Area | 66.31 um2 |
| met1 inside the cell, besides the rails | 5.88 um2 (`python3 tests/metal_area.py build/mag/windo_cdlao21_1.mag`) |
| Nets that take met1 (generator log) | A, CLK, X, dyn1, dyn2, fb1, fb2, pullup, clkb |
| Least access points per pin | A 4, B 10, C 4, CLK 24, FCLK 26, X 10 (`python3 tests/pin_access.py build/lef/windo_cdlao21_1.lef`, PASS) |

`signoff run signoff/windo.toml --only drawn` on f22e28e passes every item of windo_cdlao21_1: drc, lvs (31 devices and 10 ports, port order as the LEF), pex (31.47 fF of wiring), lef, original and the abutment rows. The other cells' items that failed are all listed in signoff/pending.

## Runs

The delay decks are written by `python3 benches/cdlao21_decks.py`, a schematic form on cdl/windo_cdlao21_1.cdl and an extracted form on build/extracted/windo_cdlao21_1.spice. Each sets sky130_fd_sc_hd__a21o_1 beside the cell, from the kit's netlist in the schematic form and from signoff's extraction in the extracted form. Each also includes copies of the cell without its keepers (`_bare`) and without XCLEAR (`_noclear`), which the strip command writes.

| Deck | Figures |
|---|---|
| benches/sizing/cdlao21_delay.cir, cdlao21_delay_extracted.cir | evaluate and precharge delay and keeper slowdown per evaluating state, FCLK after CLK, data arcs, a21o_1's arcs, a long fight with and without XCLEAR |

Every figure below comes from f22e28e unless a table names another commit. The commands were run from the project root.

    make views build/extracted/windo_cdlao21_1.spice build/extracted/sky130_fd_sc_hd__a21o_1.spice
    python3 benches/cdlao21_decks.py strip cdl/windo_cdlao21_1.cdl build/benches/schematic
    python3 benches/cdlao21_decks.py strip build/extracted/windo_cdlao21_1.spice build/benches/extracted
    python3 benches/corners.py benches/sizing/cdlao21_delay.cir <tt|ss|ff>
    python3 benches/corners.py benches/sizing/cdlao21_delay_extracted.cir <tt|ss>
    signoff sim signoff/windo.toml cdlao21_1 --corner <tt|ss>
    python3 -m char --only windo_cdlao21_1 sky130_fd_sc_hd__a21o_1 --jobs 2 --out /tmp/cdlao21-lib3 --kit-out /tmp/cdlao21-kit3
    python3 -m char.compare --cells <the two cells' entries of char/cells.toml> --lib /tmp/cdlao21-lib3/windo__tt_025C_1v80.lib \
      --lib /tmp/cdlao21-lib3/windo__ss_100C_1v60.lib --kit /tmp/cdlao21-kit3/kit__tt_025C_1v80.lib \
      --kit /tmp/cdlao21-kit3/kit__ss_100C_1v60.lib --run <run> --csv /tmp/cdlao21-compare3.csv --markdown /tmp/cdlao21-compare3.md

The keeper and precharge figures of the schematic come from the cell bench itself, run on the netlist with a copy of the corner header that signoff wrote for the ss run (its model corner, temperature and vdd changed for tt).

    SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_DIR=<folder> SIGNOFF_HEADER=<tt header> \
      SIGNOFF_NETLIST=cdl/windo_cdlao21_1.cdl python3 benches/cell_bench.py cdlao21_1

The middle slew is a 204 ps ramp (122.5 ps from 20% to 80%), and X is loaded with 5.48 fF. CLK and FCLK switch together in the delay deck.

## Rise and fall per evaluating state

Each cell gives evaluate / precharge delay in ps and the skew, the difference as a share of the smaller. The states 011 and 101 give the figures of 001 to within 0.01 ps.

| State ABC | extracted tt | extracted ss | schematic tt | schematic ss | schematic ff |
|---|---|---|---|---|---|
| 001, 011, 101 | 312.3 / 290.5, 7.5% | 469.8 / 434.2, 8.2% | 258.8 / 232.9, 11.1% | 387.1 / 343.6, 12.7% | 191.1 / 170.0, 12.4% |
| 110 | 330.6 / 298.3, 10.8% | 503.7 / 442.5, 13.8% | 268.4 / 235.0, 14.2% | 404.6 / 344.1, 17.6% | 193.8 / 173.7, 11.6% |
| 111 | 274.1 / 312.7, 14.1% | 411.8 / 464.5, 12.8% | 225.9 / 247.2, 9.4% | 337.3 / 363.3, 7.7% | 165.0 / 182.0, 10.3% |
| Largest | 14.1% (111) | 13.8% (110) | 14.2% (110) | 17.6% (110) | 12.4% (001) |

The row is met after extraction with 0.9 points to spare at tt and 1.2 at ss in this deck, and with 1.5 and 0.8 in the cell bench (Keeper margins and precharge). All three inputs high is the fastest evaluation and the slowest precharge, and it sets tt. A = B = 1 alone sets ss, because evaluation slows more from tt to ss (1.52 times) than precharge does (1.48 times). The schematic exceeds 15% at ss for A = B = 1. Extraction slows the precharge of A = B = 1 by 29% and its evaluation by 24% at ss, and the row is taken on the extraction.

## Keeper slowdown

The evaluate delay with the keepers is compared with the same netlist with both keeper devices deleted (the `_bare` copy). The feedback inverters stay in both netlists, so the figure is the keeper's own share, as in windo_dand2f_1 sizing.

| State ABC | extracted tt | extracted ss | schematic tt | schematic ss | schematic ff |
|---|---|---|---|---|---|
| 001, 011, 101 | 2.2% | 2.3% | 2.2% | 2.2% | 2.4% |
| 110 | 1.9% | 2.3% | 2.0% | 2.1% | 1.9% |
| 111 | 2.0% | 2.3% | 2.3% | 2.5% | 2.2% |

The limit is 10%, so the keeper of windo_cdlao22_1 was kept.

## Keeper margins and precharge

The cell bench takes every margin from the lower dynamic node to the higher of the tied NAND2 threshold and the feedback inverter's threshold (Timing and margins of the dynamic cells, Cell benches). The tied NAND2 threshold is the higher one at every corner.

| Figure | extracted tt | extracted ss | schematic tt | schematic ss |
|---|---|---|---|---|
| NAND2 threshold, inputs tied (mV) | 888 | 819 | 888 | 819 |
| Feedback inverter threshold (mV) | 783 | 719 | 783 | 719 |
| keeper_noise, lowest margin (mV) | 652 | 671 | 652 | 671 |
| keeper_share, lowest margin (mV) | 784 | 650 | 605 | 453 |
| precharge, highest X with CLK low (% of VDD) | 0.60 | 0.95 | 0.13 | 0.17 |
| skew (%) | 13.5 | 14.2 | 14.7 | 17.9 |

The lowest noise margin is on dyn2 with C at 40% of VDD, where dyn2 fell to 1.540 V at tt and 1.490 V at ss, against 1.747 V and 1.573 V for dyn1 with A and B. The C stack has a single data device over its footer, against two in the A B stack. The worst charge sharing is on dyn1, with A = 0, B = 1, C = 1 evaluated and then A and B rising after the footer has fallen at the end of a test window. The highest X with CLK low came with FCLK high and a single input high (B at tt, A at ss). The bench's skew is 0.6 points below the delay deck at tt and 0.4 above it at ss after extraction. The two are separate decks, and the cause of the difference was not run down.

## FCLK after CLK

The delay deck also lets FCLK rise 50, 100 and 150 ps after CLK, and X is set beside the later of the characteriser's CLK arc and FCLK's arrival plus its FCLK arc (331.8 and 240.0 ps at tt, 505.7 and 378.3 ps at ss). The table gives X from CLK at 50%, in ps, for the slowest state (A = B = 1) after extraction.

| FCLK lag | tt | later arc, tt | ss | later arc, ss |
|---|---|---|---|---|
| 0 ps | 330.6 | 331.8 | 503.7 | 505.7 |
| 50 ps | 343.5 | 331.8 | 516.6 | 505.7 |
| 100 ps | 360.8 | 340.0 | 531.8 | 505.7 |
| 150 ps | 394.5 | 390.0 | 555.3 | 528.3 |

The output stage is that of windo_cdlao22_1, and it shows the same lag (Design review findings, F1). XCLEAR lets go of X only after clkb falls, so X rises up to 21 ps (tt) and 27 ps (ss) later than the later of the two Liberty arcs at these lags. The lags were sampled every 50 ps only, so the largest excess can lie between them. The block must bound the lag of each clocked footer at this cell too, or carry the excess in its SDC.

## Against sky130_fd_sc_hd__a21o_1

Both cells were characterised in one run on signoff's extraction of f22e28e, and `python3 -m char.compare` set them side by side at the middle slew and load.

| Figure | tt windo / a21o_1 | ratio | ss windo / a21o_1 | ratio |
|---|---|---|---|---|
| Slowest evaluate arc from a data input (ps) | 240.8 / 225.5 | 1.07 | 372.7 / 321.1 | 1.16 |
| Evaluate arc from CLK (ps) | 331.8 / 225.5 | 1.47 | 505.7 / 321.1 | 1.57 |
| Energy of one rise and fall with the input pins (fJ) | 244.0 / 36.57 | 6.67 | 193.4 / 29.39 | 6.58 |
| Leakage, mean over states (nW) | 1.372 / 0.0119 | 116 | 1.585 / 0.0193 | 82 |
| Area (um2) | 66.31 / 7.507 | 8.83 | 66.31 / 7.507 | 8.83 |

The speed target is not met. The data arcs are 234.9 (A), 240.8 (B) and 212.8 ps (C) at tt and 357.9, 372.7 and 317.7 ps at ss. a21o_1's slowest arc is A2 falling. The extracted delay deck agrees with the characteriser (239.8 ps against a21o_1's 227.1 ps at tt, 1.056, and 371.3 ps against 323.3 ps at ss, 1.148). The schematic deck gives 0.965 at tt, 1.069 at ss and 0.843 at ff. The CLK arc, which a first stage sees, is 47% and 57% slower than a21o_1. a21o_1 is a faster peer than a22o_1 (225.5 ps against 272.8 ps at tt), while the Windo data arc is about as slow as in windo_cdlao22_1 (252.5 ps at tt), because the output stage sets most of it. In the scratch copy at ss, on the sizes of windo_cdlao22_1, dyn1 reached 50% 118 ps after B rose, and X took 218 ps more through the pull-up pfet in series with the NAND2 pfet (132 ps without XPULLUP).

| Input capacitance (fF) | A | B | C | CLK | FCLK |
|---|---|---|---|---|---|
| windo_cdlao21_1, tt | 2.65 | 3.12 | 2.63 | 7.58 | 8.00 |
| windo_cdlao21_1, ss | 2.59 | 3.06 | 2.57 | 7.47 | 7.86 |
| a21o_1, tt (A1, A2, B1) | 2.59 | 2.35 | 2.59 | | |
| a21o_1, ss (A1, A2, B1) | 2.54 | 2.30 | 2.54 | | |

The data pins load their drivers 1.0 to 1.3 times as much as a21o_1's pins do.

## Second simulation of the skew

The cell bench and the characteriser simulate the same extraction in separate decks. At the middle slew and load, the characteriser's precharge arc with A, B and C high is 312.5 ps at tt, against 312.6 ps in the bench, and its CLK evaluate arc (the slowest state, A = B = 1) is 331.8 ps, against 331.6 ps for A = B = 1 in the bench. At ss its CLK arc (505.7 ps) and its precharge arc for A = B = 1 (442.0 ps) give a skew of 14.4%, against 14.2% from the bench (505.3 and 442.3 ps). The characteriser does not table the evaluate delay of the all-high state, so the tt skew of 13.5% was checked through its precharge half only.

## What was tried

The first sizes were those of windo_cdlao22_1 with the C stack in one or two legs. The early sweeps used a scratch copy of the circuit with lumped wiring (4.5 fF on dyn1, 3.5 fF on dyn2, 2.5 fF on X and clkb, 1.4 fF on each feedback node and 0.9 fF on pullup), the later ones (marked netlist) the netlist of c499ce7 with single devices changed, and the last steps signoff's extraction of each variant of the stick. The scripts are not in the project. Each delay is at the middle slew and load.

| Change | Result |
|---|---|
| Sizes of windo_cdlao22_1, C stack in one leg (scratch) | 23.1% at tt, 26.8% at ss, C data arc a third slower than with two legs |
| Sizes of windo_cdlao22_1, C in two legs (extracted) | 15.1% at tt (111), 12.5% at ss, data arc 1.11 of a21o_1 at tt and 1.21 at ss. The cell bench gave 14.5% and 11.7%. |
| Plain NAND2, no XPULLUP (netlist) | data arc 0.75 of a21o_1 at tt and 0.83 at ss, but 111 evaluated at 120 ps against 167 ps for A = B = 1, and the skew reached 98% |
| Plain NAND2 with XCLEAR at L = 0.5 or 1.0 um and 2 x 1.0 um precharge (scratch) | 40% to 50% at tt, and X fell to 0.01 VDD in the fight |
| Plain NAND2, 2 x 1.0 um dyn1 pull-up, 2 x 0.42 um dyn2 pull-up (scratch) | 78% at tt, the C arc slowest |
| XPULLUP 2 x 1.0 um (netlist) | 32.5% at tt, 29.3% at ss, data arc 0.92 and 1.02 of a21o_1 |
| XPULLUP 2 x 0.8 um (netlist) | 21.6% at tt, 18.4% at ss, data arc 0.96 and 1.07 |
| XPULLUP 2 x 0.8 um with 1.0 um NAND2 pfets, or with 0.65 um NAND2 nfets (netlist) | 24.5% and 20.8% at tt |
| XPULLUP 2 x 0.8 um, precharge 2 x 0.7 um (dyn1) and 2 x 0.6 um (dyn2) (netlist) | 14.3% at tt, 14.4% at ss, data arc 0.97 and 1.07, but X fell to 0.904 VDD in the fight at ss |
| XPULLUP 2 x 0.8 um, XCLEAR at 5.0 um (netlist) | 12.1% at tt, 14.8% at ss, data arc 0.96 and 1.07. XCLEAR at 6.0 um gave 19.1% and 21.0%. |
| A random search of 12 netlist points (XPULLUP 0.65 to 0.9 um, precharge, XNANDN1, XCLEAR 3.0 to 5.0 um, XNANDP2) | the two that held 15% at both corners gave data arcs of 1.07 and 1.13 of a21o_1 at ss |
| XPULLUP 2 x 0.8 um, XCLEAR at 5.0 um, XNANDN1 at 0.58 um (netlist) | 14.3% at tt, 13.3% at ss, data arc 0.96 and 1.06 |
| XNANDN1 and XNANDN2 at 0.65 um, dyn2 precharge 2 x 0.5 um (extracted) | 11.8% at tt, 15.1% at ss (110) |
| XNANDN1 at 0.60 um (extracted) | 14.5% at tt (111), 12.8% at ss |
| XNANDN1 at 0.63 um (extracted, c499ce7) | 13.2% at tt, 14.2% at ss, data arc 1.13 and 1.23 of a21o_1 in the characteriser. The cell bench gave 12.6% and 14.6%. |
| XPULLUP 2 x 0.8 um and XCLEAR at 5.0 um on c499ce7 (extracted) | 17.2% at tt, 16.5% at ss, both all three high, data arc 1.055 and 1.147 |
| The same with precharge pairs of 0.65 and 0.55 um (extracted) | 13.0% at tt, 15.7% at ss (110) |
| The same with precharge pairs of 0.62 and 0.55 um (extracted, 3140ffc) | 14.7% at tt, 13.5% at ss. The cell bench gave 14.1% and 13.3%. |
| The same with precharge pairs of 0.63 and 0.55 um (extracted, the cell) | 14.1% at tt, 13.8% at ss. The cell bench gave 13.5% and 14.2%. |

Every netlist point that held the row at both corners was at least 6% slower than a21o_1 at ss before extraction, and extraction raised the ratio of c499ce7 by 0.09 at ss and 0.10 at tt. Extraction also moved the skew by 2 to 5 points in either direction, so the last steps were made on the extraction. The rise-fall row and the speed target therefore conflict in this output stage. The series pull-up that holds the all-high state within the row also sets most of the data arc, and it slows more from tt to ss than a21o_1's gates do.

## Open

- The speed target is missed by 7% at tt and 16% at ss on the data arcs.
- The rise-fall row has 0.9 points of margin at tt and 1.2 at ss on the delay deck (1.5 and 0.8 on the cell bench). A change of layout that adds wiring to dyn1, dyn2 or X must be checked again with the extracted deck and the cell bench.
- X rises up to 21 ps (tt) and 27 ps (ss) late when FCLK follows CLK by 50 to 150 ps, as in windo_cdlao22_1.
- The leakage, 1.4 nW at tt, is 2.6 times that of windo_cdlao22_1. Its cause was not run down.
- The schematic exceeds the rise-fall row at ss (17.6% in the delay deck, 17.9% in the cell bench), so a change that removes wiring from the cell must be checked again as well.
