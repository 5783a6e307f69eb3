# windo_dmux2f_1 sizing

windo_dmux2f_1 is a footed domino 2:1 multiplexer with a dual-rail select. While CLK is low an hvt pfet precharges the dynamic node dyn and the output inverter holds X low. While CLK is high one of two stacks discharges dyn, A1 over S or A0 over SN, both over a common footer of two fingers on FCLK, and X rises to the selected data input. S and SN are both low in precharge and exactly one of them rises in evaluation. A0 and A1 are static and stable before CLK rises. A small feedback inverter drives fb = !dyn, and a long-channel hvt pfet keeper on fb holds dyn high when neither stack discharges it. The cell takes the device sizes of windo_dand2f_1, which met every row of the specification and the speed target at tt and ss on the first layout, so no further sizing step was needed.

## Devices

| Device | Connection | W (um) | L (um) |
|---|---|---|---|
| XPRECHARGE | pfet_01v8_hvt, dyn to VPWR, gate CLK | 0.97 | 0.15 |
| XA1, XS | nfet_01v8 stack dyn, s1, foot, gates A1 and S | 0.68 | 0.15 |
| XA0, XSN | nfet_01v8 stack dyn, s2, foot, gates A0 and SN | 0.68 | 0.15 |
| XFOOTER, XFOOTER_F2 | nfet_01v8, foot to VGND, gate FCLK, in parallel | 0.68 each | 0.15 |
| XOUTP | pfet_01v8_hvt, output inverter | 0.97 | 0.15 |
| XOUTN | nfet_01v8, output inverter | 0.68 | 0.15 |
| XFEEDBACKP | pfet_01v8_hvt, fb to VPWR, gate dyn | 0.42 | 0.15 |
| XFEEDBACKN | nfet_01v8, fb to VGND, gate dyn | 0.68 | 0.15 |
| XKEEPER | pfet_01v8_hvt, dyn to VPWR, gate fb | 0.42 | 1.0 |

The devices that the architecture does not name carry a reason in cdl/windo_dmux2f_1.cdl. The feedback inverter (XFEEDBACKP, XFEEDBACKN) drives the keeper's gate, so X carries no keeper gate. XFOOTER_F2 is the second footer finger, which speeds the evaluate arc from CLK. Every pfet is hvt. The keeper length of 1.0 um runs at tt, ss and ff, as for windo_dand2f_1, and lies outside the range from 0.45 to 0.60 um that stops the ss model at W = 0.42 um.

## Stack order

Each stack has its data input next to dyn and its select next to the footer. `dmux2f_order.cir` sets the cell beside a copy with the selects next to dyn, on the CDL sizes. The select arc is S rising 0.7 ns after CLK with A1 high, and the data arc is A1 rising 0.7 ns after CLK with S high. The history case evaluates through SN with A1 high, lets A1 fall during the following precharge and then raises S with A1 low. The charge-sharing pair evaluates with S and A1, lets both fall with CLK, and raises one of them alone in the next evaluation.

| Figure | data next to dyn, tt | select next to dyn, tt | data next to dyn, ss | select next to dyn, ss |
|---|---|---|---|---|
| Evaluate from CLK, A0 low (ps) | 167.6 | 167.6 | 267.0 | 267.0 |
| Evaluate from CLK, A0 high (ps) | 179.6 | 174.0 | 289.6 | 275.2 |
| Select arc, A0 low, A0 high (ps) | 171.9, 183.9 | 168.7, 168.7 | 260.2, 282.8 | 249.0, 248.9 |
| Data arc (ps) | 168.7 | 171.9 | 249.0 | 260.2 |
| Lowest dyn in the history case (V) | 1.799 | 1.766 | 1.600 | 1.561 |
| Lowest dyn after the charge-sharing pair (V) | 1.724 | 1.724 | 1.521 | 1.521 |

With the data input next to dyn, an input that is high during precharge charges its inner node together with dyn. A select that later rises with its data input low finds that node cut off from dyn, so the droop of dyn does not depend on what the data inputs did in the previous cycle. With the select next to dyn, the inner node is discharged through a data input that was high while the footer was on, and a select that rises after that data input has fallen shares dyn with it (33 mV at tt, 39 mV at ss in the history case). The cost of the chosen order is speed. The node of an unselected stack whose data input is high hangs on dyn, so the slowest arc is 5.7% slower at tt (183.9 ps against 174.0 ps) and 5.2% at ss (289.6 ps against 275.2 ps). The chosen order was taken because the cell is far faster than mux2_1 either way (see Beside mux2_1), while a droop that depends on the data history is not covered by the bench's charge-sharing search, whose inputs all fall to zero in precharge. If a stage-3 path of the block turns out to need the time, the other order is the first change to try.

## Layout

The cell is 14 sites wide (6.44 um), 1.56 times mux2_1 (9 sites, 4.14 um). The keeper's column holds the feedback nfet in the n row. The stack strip runs dyn, XA1, s1, XS, foot, XFOOTER, VGND, XFOOTER_F2, foot, XSN, s2, XA0, dyn, so dyn reaches both ends of the strip and the router takes dyn, fb and foot partly on met1, 1.52 um2 inside the cell (`python3 tests/metal_area.py build/mag/windo_dmux2f_1.mag`). There is no met2. `signoff run signoff/windo.toml --only drawn` passes drc, abutment, lvs (with the port order), pex, lef and original for the cell on cfd7039.

`python3 tests/pin_access.py build/lef/windo_dmux2f_1.lef` passes on the same commit with these least counts over the four orientations:

| Pin | A0 | A1 | S | SN | CLK | FCLK | X |
|---|---|---|---|---|---|---|---|
| Access points | 3 | 3 | 3 | 3 | 4 | 3 | 4 |

The first arrangement placed the feedback pfet over XA1, as windo_dand2f_1 does over XA. FCLK's gate contact then landed between the met1 of dyn and fb and had no access point in any orientation. The feedback pfet now stands over the first footer finger, which moves the FCLK contact down to the middle track. The spare column that windo_dand2f_1 needs between the precharge and feedback pfets was dropped, because the break in the n strip takes the same site, and the width did not change.

## Schematic runs

The decks run on cdl/windo_dmux2f_1.cdl with its diffusion estimates and no wiring, on cfd7039. Delays are taken at the middle slew (122.5 ps from 20% to 80%) and the middle load (5.48 fF). The evaluating states fall into two pairs that mirror each other, and both members of a pair gave the same figures to 0.1 ps.

`dmux2f_delay.cir`:

| Figure | tt | ss | ff |
|---|---|---|---|
| Evaluate from CLK, one data input high (ps) | 167.6 | 267.0 | 117.5 |
| Precharge from CLK, one data input high (ps) | 185.6 | 250.8 | 154.8 |
| Evaluate from CLK, A0 = A1 = 1 (ps) | 179.6 | 289.6 | 124.3 |
| Precharge from CLK, A0 = A1 = 1 (ps) | 200.3 | 271.5 | 167.3 |
| Worst skew | 11.5% | 6.7% | 34.6% |
| Data arc from S, SN (ps) | 183.9 | 282.8 | 135.6 |
| Data arc from A1, A0 (ps) | 180.9 | 271.5 | 135.0 |
| Evaluate without the keeper, A0 = A1 = S = 1 (ps) | 166.9 | 267.8 | 115.8 |
| Keeper slowdown | 7.6% | 8.2% | 7.3% |
| Evaluate without the keeper and the feedback inverter (ps) | 151.8 | 243.4 | 105.7 |

The data arcs raise one input 0.7 ns after CLK with the other three inputs at the levels of the slowest state (its stack partner and the other data input high). The keeper slowdown compares the CLK arc in the slowest state with that of the same instances with XKEEPER removed (multiplier 1e-6). It is measured as for windo_dand2f_1, so the feedback inverter stays in both. Against the cell with no keeping circuit at all, the feedback inverter and keeper together slow the CLK arc by 18.3% at tt and 19.0% at ss.

signoff's cell bench on the schematic (`signoff sim signoff/windo.toml dmux2f_1 --corner tt --schematic`, and ss):

| Figure | tt | ss |
|---|---|---|
| Output inverter threshold (V) | 0.794 | 0.730 |
| Feedback inverter threshold (V) | 0.758 | 0.681 |
| precharge (% of VDD) | 0.057 | 0.087 |
| keeper_share (mV) | 625 | 467 |
| keeper_noise (mV) | 933 | 832 |
| skew (%) | 10.9 | 7.1 |

## Extracted runs

These are the same figures on signoff's extraction of cfd7039 (`make views extract`). For the keeper slowdown the extracted netlist is set beside a copy with its keeper line removed.

`dmux2f_delay_extracted.cir`:

| Figure | tt | ss |
|---|---|---|
| Evaluate from CLK, one data input high (ps) | 197.9 | 317.7 |
| Precharge from CLK, one data input high (ps) | 212.8 | 290.9 |
| Evaluate from CLK, A0 = A1 = 1 (ps) | 207.9 | 336.2 |
| Precharge from CLK, A0 = A1 = 1 (ps) | 225.6 | 308.7 |
| Worst skew (limit 15%) | 8.5% | 9.2% |
| Evaluate with the keeper line removed, A0 = A1 = 1 (ps) | 193.7 | 311.6 |
| Keeper slowdown (limit 10%) | 7.3% | 7.9% |
| Data arc from S, SN (ps) | 212.5, 211.6 | 330.6, 329.0 |
| Data arc from A1, A0 (ps) | 210.9, 210.2 | 322.2, 321.0 |

## Signoff's bench

The cell bench of the specification rows gave these figures on signoff's extraction (`signoff sim signoff/windo.toml dmux2f_1 --corner tt`, and ss, on cfd7039). All four rows are met at both corners.

| Row | tt | ss | Limit |
|---|---|---|---|
| precharge_dmux2f_1 (% of VDD) | 0.045 | 0.065 | at most 10 |
| keeper_share_dmux2f_1 (mV) | 806 | 672 | above 0 |
| keeper_noise_dmux2f_1 (mV) | 933 | 832 | above 0 |
| skew_dmux2f_1 (%) | 8.1 | 9.5 | at most 15 |

| Evaluating state | evaluate, tt (ps) | precharge, tt (ps) | skew, tt | evaluate, ss (ps) | precharge, ss (ps) | skew, ss |
|---|---|---|---|---|---|---|
| A0=0 A1=1 S=1 SN=0 | 198.7 | 212.6 | 7.0% | 318.2 | 290.6 | 9.5% |
| A0=1 A1=0 S=0 SN=1 | 198.7 | 212.6 | 7.0% | 318.2 | 290.6 | 9.5% |
| A0=1 A1=1 S=0 SN=1 | 208.6 | 225.4 | 8.1% | 336.7 | 308.4 | 9.2% |
| A0=1 A1=1 S=1 SN=0 | 208.6 | 225.4 | 8.1% | 336.7 | 308.4 | 9.2% |

The highest X with CLK low came with A0 = 0, A1 = 1, SN = 1 and FCLK high at both corners. The search covers 20 legal low-phase states, each entered after an evaluation with A0, A1 and SN high. The worst of the 96 charge-sharing pairs closed a test window after an evaluation and then raised a whole stack with the footer off. The lowest noise margin came with all four data inputs at 40% of VDD, which leaks through both stacks at once.

The same bench on the extraction with its keeper line removed (cell_bench.py run directly with the corner headers that signoff wrote) gave keeper_noise of -794 mV at tt and -481 mV at ss, with dyn falling to 0.0 V and 0.25 V. The noise row therefore tells a kept node from an unkept one.

## Beside mux2_1

Both cells were characterised on signoff's extraction with `python3 -m char --only windo_dmux2f_1 sky130_fd_sc_hd__mux2_1 --jobs 2` on cfd7039, and the tables were compared by char.compare at the middle slew and load, with `--cells` given a copy of the two cells' entries of char/cells.toml.

| Figure | tt | ss |
|---|---|---|
| Slowest data arc, S to X rising (ps) | 213.4 | 331.0 |
| mux2_1 slowest arc, S to X falling (ps) | 363.8 | 611.7 |
| Data arc ratio | 0.59 | 0.54 |
| Evaluate arc from CLK (ps) | 208.8 | 336.8 |
| CLK arc ratio | 0.57 | 0.55 |
| Energy of one evaluate and precharge, with the input pins (fJ) | 78.2 | 62.7 |
| mux2_1 energy of one rise and fall (fJ) | 57.8 | 45.8 |
| Leakage, mean over states (nW) | 0.0256 | 0.0278 |
| mux2_1 leakage (nW) | 0.0220 | 0.0237 |

| Input capacitance at tt (fF) | windo_dmux2f_1 | mux2_1 |
|---|---|---|
| A0 | 1.34 | 1.79 |
| A1 | 1.46 | 2.17 |
| S | 1.43 | 3.74 |
| SN | 1.37 | |
| CLK | 1.27 | |
| FCLK | 2.40 | |

The dual rail spares the select inverter of mux2_1, so S and SN load their driver less than half as much as S of mux2_1.

## Liberty checks

`make lib JOBS=2` on 3d669d6 characterised every built cell, and `signoff run signoff/windo.toml -j 2 --only logic,liberty,arcs` on its Liberty and Verilog passed all 55 items of windo_dmux2f_1 at tt and ss (4 logic, 11 liberty, 40 arcs). The arcs items cover the rise arcs from FCLK, A0, A1, S and SN, every pin capacitance and three leakage states at each corner. No item covers the CLK arcs or the ripple arcs, which signoff notes as shown by no allowed input sequence, as it does for windo_dand2f_1 and windo_cdlao22_1.

## Second simulation

The bench's skew in the slowest state at tt is set beside the characteriser's own CLK arcs at the middle point of the same extraction. The characteriser writes its own decks and takes the evaluate arc in the slowest state and the precharge arc per state.

| Figure at tt, A0 = A1 = 1 | cell bench | characteriser |
|---|---|---|
| Evaluate from CLK (ps) | 208.6 | 208.8 |
| Precharge from CLK (ps) | 225.4 | 225.4 |
| Skew | 8.1% | 7.9% |

At ss the characteriser gives 336.8 ps and 308.4 ps (9.2%) against the bench's 336.7 ps and 308.4 ps in the same state. A swapped edge or a factor of 2 would show as a precharge arc near the evaluate arc's value or as a skew near 100%.

## Running the decks

Each deck is run from the project root with `python3 benches/corners.py benches/sizing/<deck>.cir <corner>`, which writes the corner deck into `build/benches/sizing/<deck>_<corner>/` and runs ngspice there. The extracted deck includes `build/extracted/windo_dmux2f_1.spice` through the run folder's benches link, so `make views extract` comes first. It also needs the copy without the keeper, written by

    awk 'BEGIN { found = 0 } $1 ~ /^X/ && $3 == "fb" && ($2 == "dyn" || $4 == "dyn") { found++; next }
         { sub(/windo_dmux2f_1/, "windo_dmux2f_1_nokeeper"); print } END { exit found != 1 }' \
        build/extracted/windo_dmux2f_1.spice > build/extracted/windo_dmux2f_1_nokeeper.spice

which fails unless exactly one device has its gate on fb and a terminal on dyn. For the bench without the keeper the same command was run without the `sub` step, so the copy keeps the cell's name.

## Open

- At ff the skew is 34.6% in the schematic (precharge 167.3 ps against evaluation 124.3 ps). ff is not a corner of the skew row. windo_dand2f_1 shows the same trend (31.0%).
- The input-rule table of the datasheet, which every dynamic cell shares, says that the data inputs of a first stage (FCLK tied to CLK) may be high while CLK is low. For a cell with written input rules it now says that they may be high where those rules allow, which for S and SN means neither.
- The bench's precharge search enters every low-phase state after one evaluation, in the legal evaluating state with the most inputs high (A0, A1 and SN). The mirrored state with S high is not tried.
- Without its keeper the extraction's skew at tt is 14.9%, against 8.1% with it, so the keeper also pulls evaluation toward precharge. A keeper change must be checked against the skew row.
