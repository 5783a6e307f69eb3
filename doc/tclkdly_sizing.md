# windo_tclkdly_1 sizing

windo_tclkdly_1 is one row of seven inverting stages in series. Each stage is a pair of nfet_01v8 devices in series under a single pfet_01v8_hvt, all at L = 0.15 um. Y1 is taken at position 1 and Y2 at position 5, so A reaches Y1 through one inversion and Y2 through five. Positions 6 and 7 are spares. The cell is the delay line of the evaluation window. In modes 10 and 11, A is CLK passed through the DLY gate of windo_tclkmux2_1, the falling tap is passed to FT1 or FT2, and a windo_clkbuf_4 drives it to the footers of stage 3 or stage 5.

The sizes come from schematic ngspice runs with the sky130A combined models. When the runs were made, only windo_dand2f_1 and windo_cdlao22_1 existed as sized netlists, so every other cell of the block is a stand-in, and no wiring was extracted. The tap positions and widths must therefore be taken again on the sized windo_tclkmux2_1 and windo_clkbuf_4 and on the routed block. The netlist gives no drain and source areas, and none were used in the runs.

## Ports

| Port | Direction | Function |
|---|---|---|
| A | input | delay line input, DLY of windo_tclkmux2_1 |
| VGND, VNB, VPB, VPWR | supply | kit rails and wells |
| Y1 | output | !A after tap delay 1, to TAP1 of windo_tclkmux2_1 |
| Y2 | output | !A after tap delay 2, to TAP2 of windo_tclkmux2_1 |

## Stages

| Position | Input | Output | pfet_01v8_hvt W (um) | nfet_01v8 W, each of two (um) |
|---|---|---|---|---|
| 1 | A | Y1 | 0.75 | 0.42 |
| 2 | Y1 | n1 | 1.20 | 0.50 |
| 3 | n1 | n2 | 0.97 | 0.42 |
| 4 | n2 | n3 | 0.64 | 0.42 |
| 5 | n3 | Y2 | 0.75 | 0.42 |
| 6 | VGND | spare1 | 0.97 | 0.42 |
| 7 | VGND | spare2 | 0.97 | 0.42 |

The midpoint of the nfet pair at position k is s1 to s7. Every pfet is hvt, as in the dynamic cells.

## Footprint

The footprint holds seven positions, of which five are used. A tap must keep an odd number of inversions, so it moves by two positions at a time and the spares are a pair. Later tuning changes only which position drives each tap and the widths. With seven positions, tap 1 can sit at position 1 or 3 and tap 2 at position 3, 5 or 7, and the row and device count stay the same. Tap 1 is already at the first position, so it can be shortened only by widths (a wider nfet pair at position 1 or a lighter position 2). The sized multiplexer needs exactly that (see Through the sized multiplexer).

In the layout (sticks/windo_tclkdly_1.cpp) every position has three columns: the first nfet under the pfet, the second nfet, and a column for a second pfet finger. A pfet wider than 0.97 um is drawn as two equal fingers in it (position 2 as two of 0.60 um), and otherwise the column is empty. Mirrored positions share their ground node across one more empty column. Widths up to 0.65 um per nfet and 1.94 um per pfet therefore fit without moving a column, and the cell stays 14.72 um wide.

## Stand-in block

d1 and d2 were estimated on a schematic of windo_slice4 (`benches/tclkdly/slice_d1.cir` and `slice_d2.cir`). Stages 1, 3 and 5 follow the block table of the plan. windo_dand2f_1 and windo_cdlao22_1 are the netlists in `cdl/`. The other cells are stand-ins, sized plainly, in `benches/tclkdly/standins.cir` and, for the multiplexer, `benches/tclkdly/tclkmux2_standin.cir`:

| Cell | Stand-in |
|---|---|
| windo_dor2f_1 | windo_dand2f_1 with A and B in parallel |
| windo_dmux2f_1 | one dynamic node with branches S, A1 and SN, A0 over a shared footer, windo_dand2f_1 sizes |
| windo_cdlao21_1 | windo_cdlao22_1 with the D device removed |
| windo_cdlao22_2 | windo_cdlao22_1 with the output NAND2 at twice the width |
| windo_clkbuf_4 | two inverters, 0.42/0.97 um then 1.68/3.88 um (nfet/pfet_01v8_hvt) |
| windo_tclkmux2_1 | transmission gates of nfet 0.42 um and pfet_01v8_hvt 0.84 um, two in series on each tap path, inverters for the CTRL complements |

The block clock is a 204 ps ramp (122.5 ps from 20% to 80%) into a windo_clkbuf_4 that drives the precharge clock net. Every delay is measured from 50% of CLK rising on that net. The flip-flop outputs and the conditional sums s0 and s1 are ideal sources that change 300 ps after CLK falls. The kit clock inverter of the flip-flops is assumed to hang on the block clock port, not on the precharge clock net. The period is 3 ns with 1.5 ns high.

Each stage output is loaded by the gates it drives in the block, and by a dfxtp_1 D pin (1.678 fF, from the kit's tt Liberty) where it feeds a capture flip-flop (sum0 to sum3, G30 and P30). The wiring allowance is a lumped capacitance on each net:

| Net | Allowance |
|---|---|
| stage 1, 3 and 5 outputs | 2 fF plus 0.5 fF per sink |
| precharge clock net | 15 fF |
| FT1 (twelve footer gates) | 8 fF |
| FT2 (three footer gates) | 5 fF |
| DLY, TAP1, TAP2 | 2 fF each |
| multiplexer FT outputs to their buffers | 1 fF each |

By the block table, FT1 drives twelve footer gates (two each in G10, G32, sum2 and sum3, one each in P10, P32, sum0 and sum1) and FT2 drives three (two in G30, one in P30). The windows below use those counts.

The vector sets are chosen per cell and are not all 512 input vectors. For d1 they pair each of the nine generate and propagate classes of bits 0 and 1 with the same class of bits 2 and 3, with ci at 0 and at 1, and add two vectors so that every reachable state of each sum cell occurs (20 vectors). For d2 they take every pair of the five classes of each half that can evaluate G30 or P30, with ci at 0 (25 vectors).

## d1 and d2

| Figure | tt | ss | ff |
|---|---|---|---|
| d1 (ps), `slice_d1.cir` | 395.5 | 658.7 | 291.2 |
| d2 (ps), `slice_d2.cir` | 531.9 | 891.2 | 406.0 |
| d1 ratio to tt | 1 | 1.666 | 0.736 |
| d2 ratio to tt | 1 | 1.676 | 0.763 |

d1 is set by sum2 (windo_cdlao22_1 evaluating through C = cf and D = s0_2) with a0 to a3 high, b0 to b3 low and ci low, at every corner. The other stage-3 outputs peak lower at tt: sum3 389.1 ps, sum0 324.4 ps, sum1 324.2 ps, G32 314.9 ps, G10 313.9 ps, P32 278.1 ps and P10 271.6 ps (`slice_d1.cir` at tt). d2 is set by G30 evaluating through its A B stack (P32 and G10, with G32 low) with a0 to a3 and b0 high, b1 to b3 low and ci low, at every corner. The delay line does not switch in modes 00 and 01. These figures came out the same with two earlier netlists of the line and again with the netlist in `cdl/`.

## Stage type

Chains of ten identical stages were driven by the 204 ps ramp and each fed the next. The table gives the delay per stage from stage 1 to stage 9 for a rising chain input, and the ratio to tt against that of d1 (`chain_ratio.cir` for the first fifteen rows, `chain_ratio2.cir` for the last six). The name gives the stack depth of nfets and pfets and any width that differs from nfet 0.42 um and pfet_01v8_hvt 0.97 um.

| Stage | tt (ps) | ss (ps) | ff (ps) | ss/tt | ff/tt | ss against d1 | ff against d1 |
|---|---|---|---|---|---|---|---|
| inverter | 27.3 | 42.3 | 21.0 | 1.550 | 0.768 | -7.0% | +4.3% |
| inverter, pfet 0.42 | 29.5 | 49.2 | 20.7 | 1.669 | 0.703 | +0.2% | -4.6% |
| inverter, pfet_01v8 0.84 | 23.3 | 35.2 | 17.4 | 1.510 | 0.747 | -9.3% | +1.4% |
| 2n 2p | 91.7 | 148.9 | 67.3 | 1.624 | 0.733 | -2.5% | -0.4% |
| 2n 2p, pfet 0.42 | 101.8 | 176.8 | 69.5 | 1.737 | 0.683 | +4.3% | -7.3% |
| 2n 2p, pfet 0.64 | 93.8 | 152.7 | 65.4 | 1.627 | 0.696 | -2.3% | -5.4% |
| 2n 2p, pfet 1.3 | 93.5 | 152.5 | 68.2 | 1.632 | 0.730 | -2.0% | -0.9% |
| 2n 2p, nfet 0.65 | 92.1 | 142.2 | 68.7 | 1.543 | 0.746 | -7.3% | +1.3% |
| 2n 2p, pfet_01v8 0.84 | 81.0 | 126.5 | 59.2 | 1.562 | 0.731 | -6.2% | -0.7% |
| 3n 2p | 124.9 | 207.2 | 89.5 | 1.659 | 0.717 | -0.4% | -2.7% |
| 2n 3p | 152.7 | 247.0 | 111.4 | 1.618 | 0.730 | -2.9% | -0.9% |
| 3n 3p | 197.5 | 324.2 | 141.7 | 1.642 | 0.717 | -1.4% | -2.6% |
| 3n 3p, pfet 0.42 | 220.5 | 387.5 | 148.7 | 1.758 | 0.674 | +5.5% | -8.4% |
| 3n 3p, pfet 1.3 | 201.0 | 331.2 | 144.0 | 1.648 | 0.717 | -1.0% | -2.7% |
| inverter, L = 1.0 um | 583.1 | 922.4 | 384.5 | 1.582 | 0.659 | -5.0% | -10.4% |
| 2n 2p, pfet 1.65 | 97.2 | 159.4 | 71.1 | 1.640 | 0.732 | -1.5% | -0.6% |
| 2n 2p, pfet 2.0 | 101.8 | 167.9 | 74.7 | 1.649 | 0.734 | -1.0% | -0.3% |
| 2n 2p, nfet 0.5 | 91.9 | 144.1 | 68.4 | 1.568 | 0.745 | -5.8% | +1.1% |
| 3n 2p, pfet 1.3 | 127.0 | 212.1 | 90.3 | 1.669 | 0.711 | +0.2% | -3.4% |
| 3n 1p | 67.1 | 113.8 | 47.8 | 1.696 | 0.713 | +1.9% | -3.2% |
| 2n 1p | 45.2 | 74.0 | 33.2 | 1.637 | 0.736 | -1.7% | -0.1% |

Three stages match both d1 ratios within 2%: 2n 1p, and 2n 2p with a pfet of 1.65 um or 2.0 um. 2n 1p is used because it has three devices instead of four and about half the delay per stage, which halves the step of a tap move. The design review found minimum-length stages within 3% and 5% of its own stand-in path. Against this path, plain minimum inverters are 7.0% fast at ss and 4.3% slow at ff, so they miss the 2% rule.

The ratios depend strongly on the nfet width near 0.42 um. Moving the nfets of the 2n 2p stage from 0.42 um to 0.5 um or 0.65 um lowered its ss ratio by 3 to 5 points. The stand-in d1 path is made mostly of 0.42 um and 0.65 um nfets, so a change of nfet width in the chain must be checked at all three corners, not only at tt.

## Windows

The windows were tuned on `slice_window.cir`, the same stand-in block with CTRL1 high, in mode 10 for two cycles and then in mode 11 (the cycle in which CTRL2 changes is not measured). The window is taken from CLK rising to FT1 or FT2 falling at the output of its buffer, with the footers and the FT allowance as the load. The target is 1.25 times d1 or d2 from the table above. The widths were set so that the errors over tt, ss and ff are centred on zero.

| Figure | tt | ss | ff |
|---|---|---|---|
| CLK to DLY rising at A (ps) | 64.4 | 110.4 | 44.4 |
| CLK to Y1 falling (ps) | 217.9 | 364.6 | 171.3 |
| CLK to Y2 falling (ps) | 439.4 | 736.7 | 324.9 |
| Window of mode 10 (ps) | 490.0 | 823.3 | 366.5 |
| 1.25 times d1 (ps) | 494.4 | 823.4 | 364.0 |
| window_tap1 error | -0.9% | 0.0% | +0.7% |
| Window of mode 11 (ps) | 677.6 | 1140.5 | 493.1 |
| 1.25 times d2 (ps) | 664.9 | 1114.0 | 507.5 |
| window_tap2 error | +1.9% | +2.4% | -2.8% |

All figures come from `slice_window.cir`. From the tap to the footers (two transmission gates and the buffer) takes 272.0 ps in mode 10 and 238.2 ps in mode 11 at tt. The line's own delay from A to Y1 is 153.5 ps, so most of the tap 1 window belongs to the stand-ins. The window of mode 10 scales by 1.680 at ss and 0.748 at ff, against 1.666 and 0.736 for d1. The window of mode 11 scales by 1.683 and 0.728, against 1.676 and 0.763 for d2, so tap 2 has the wider spread, set by ff.

If FT2 drove twelve footer gates instead of three, the window of mode 11 would grow to 688.3 ps at tt, 1155.2 ps at ss and 502.0 ps at ff, which makes the tap 2 error +3.5%, +3.7% and -1.1% (`slice_window12.cir`, nine more nfet 0.42 um gates on FT2).

## Through the sized multiplexer

A netlist of windo_tclkmux2_1 (`cdl/windo_tclkmux2_1.cdl`) appeared in the tree after the tuning above. `slice_window_mux.cir` is the window deck with that netlist in place of the multiplexer stand-in.

| Figure | tt | ss | ff |
|---|---|---|---|
| Window of mode 10 (ps) | 552.7 | 953.3 | 405.9 |
| window_tap1 error | +11.8% | +15.8% | +11.5% |
| Window of mode 11 (ps) | 780.0 | 1348.7 | 554.3 |
| window_tap2 error | +17.3% | +21.1% | +9.2% |

All figures come from `slice_window_mux.cir`. At tt, CLK reaches A 5 ps sooner than through the stand-in, but Y1 falls 19 ps later and the path from Y1 to the FT1 buffer output takes 316 ps instead of 272 ps. Both windows are then far outside the 5% band, so the taps must be tuned again on the sized multiplexer. Two scratch chains were run through copies of that deck at tt only, both with tap 2 moved to position 3 and a lighter position 2. With position 1 as it is, the errors were +9.3% and +4.6%. With the nfet pair of position 1 at 0.84 um, they were -13.1% and -5.5%. The seven positions can therefore reach the target at tt, but a retune at tt alone leaves ss long: on the extracted windo_tclkdly_1 and windo_tclkmux2_1 both windows are also long at ss, by more than at tt, because the tap path slows more from tt to ss than d1 and d2 do. A wider nfet pair at position 1 also moves the ss ratio (see Rise and fall).

## Rise and fall

`tap_skew.cir` drives A with the 204 ps ramp. For the tap skew, each tap feeds a windo_tclkmux2_1 stand-in in the mode that selects it, which drives a buffer. For the rise-fall row, the taps are loaded with 5.48 fF, the middle load of the characterisation grid. Rise is A falling to the tap rising, fall is A rising to the tap falling.

| Figure | tt | ss | ff |
|---|---|---|---|
| Y1 rise / fall into the multiplexer (ps) | 144.7 / 128.0 | 179.4 / 197.5 | 125.4 / 97.1 |
| tap1_skew_ps | +16.7 | -18.1 | +28.2 |
| Y2 rise / fall into the multiplexer (ps) | 329.1 / 324.9 | 480.4 / 527.4 | 257.1 / 231.6 |
| tap2_skew_ps | +4.2 | -47.1 | +25.5 |
| Y1 rise / fall at 5.48 fF (ps) | 144.5 / 131.7 | 184.5 / 202.0 | 122.9 / 99.1 |
| Y1 skew, share of the smaller | 9.7% | 9.5% | 24.0% |
| Y2 rise / fall at 5.48 fF (ps) | 384.4 / 375.2 | 568.0 / 615.6 | 297.4 / 266.3 |
| Y2 skew, share of the smaller | 2.5% | 8.4% | 11.7% |

The skew row (at most 15% at tt and ss) is met with a worst case of 9.7%. The pfets at positions 1 and 5 are 0.75 um because the fall through a pair of 0.42 um nfets slows far more at ss than the rise. With 0.97 um pfets at those positions, Y1 at 5.48 fF gave 5.7% at tt but 30.9% at ss, from a run of `tap_skew.cir` with that earlier netlist. The narrower pfet slows only the rise, which the window does not use, so the tracking of the falling edge is kept. Widening the nfet pair instead balances the skew (8.9% at tt and 2.7% at ss for Y1 with 0.55 um nfets at positions 1 and 5, from `tap_skew.cir` with that netlist) but breaks the tracking. In a run of the window deck with those nfets, and other widths at positions 2 and 4, the tap 1 error was -5.9% at tt and -9.0% at ss, so that route was dropped.

## Running the decks

The chain and skew decks are run from the project root with `python3 benches/corners.py benches/tclkdly/<deck>.cir <corner>`, which writes the corner deck (models from `PDK_ROOT`, supply, temperature and one ngspice thread) into `build/benches/tclkdly/<deck>_<corner>/`, runs ngspice there and prints the figures. The slice decks are run with `python3 benches/tclkdly/slice.py run <name> <corner>`, where the name is d1, d2, window, window12 or window_mux. It runs the deck the same way and prints the delays from the `wave.txt` that the deck writes into its run folder. `python3 benches/tclkdly/slice.py write` writes all five slice decks from the vector rules and load counts above, so a change to a slice deck is made in the script.

## Open

- The taps were tuned on stand-ins of windo_tclkmux2_1 and windo_clkbuf_4, which carry more of the window than the chain. Through the sized windo_tclkmux2_1 the windows are 11.8% and 17.3% long at tt, so the taps and widths must be tuned again, at tt and ss, on the sized multiplexer and buffer, inside the seven positions.
- The window, d1 and d2 must be taken on the extracted routed block by the window bench. The schematic allowance above is a guess, and the window here is measured at the buffer output rather than at each footer pin.
- The plan speaks of a dozen footer gates on each FT buffer, but by the block table FT2 drives three. The windows use three, and the twelve-footer figures above show the size of the difference.
- d1 and d2 were taken on 20 and 25 vectors chosen by cell state, not on all 512.
- At ff the rise-fall share of Y1 is 24.0%. ff is not a corner of the skew row.
- The four stand-in dynamic cells (windo_dor2f_1, windo_dmux2f_1, windo_cdlao21_1, windo_cdlao22_2) set the sum and carry arrival times. d1 is set by windo_cdlao22_1, which is a sized netlist, but d2 goes through the windo_cdlao21_1 stand-in.
- No cell bench exists for windo_tclkdly_1 yet.
