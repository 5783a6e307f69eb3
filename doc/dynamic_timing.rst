Timing and margins of the dynamic cells
=======================================

This page sets how the characteriser and the cell benches treat the dynamic cells (windo_dand2f_1, windo_dor2f_1, windo_cdlao22_1, windo_cdlao22_2, windo_cdlao21_1, windo_dmux2f_1). It replaces three rules of the first plan, each of which was shown wrong by a short simulation of the sized schematics (doc/cell_sizing.md, decks in benches/sizing/).

A dynamic cell has a precharge phase (CLK low, X low) and an evaluation phase (CLK high, X rises once if the function is true). A state is legal when, while CLK is low, FCLK is low or the inputs of each stack are low. An evaluating data state is a legal assignment of the data inputs, held through the evaluation phase, for which the function is true. For windo_cdlao22_1 these are the states with A = B = 1 or C = D = 1, for example A = B = 1 with C = D = 0, C = D = 1 with A = B = 0, and all four high.

Evaluate arcs from CLK
----------------------

The evaluate delay from CLK rising to X rising depends on the data state. In windo_cdlao22_1 both stacks evaluate when all four inputs are high and both NAND2 pull-ups drive X, which makes this the fastest state (182.9 ps at tt, against 218.6 ps with A = B = 1 alone and 228.7 ps with C = D = 1 alone, from ``cdlao22_delay_tt.sp``). A table taken with all data inputs high would therefore time the cell too fast.

- The Liberty arc from CLK rising to X rising is taken in the slowest evaluating data state, with FCLK switching with CLK. The same holds for the arc from FCLK rising. For an arc from a data input the side inputs take the slowest state that keeps the function true through that input.
- The characteriser finds the slowest state by a stated rule per cell kind: one stack alone, the stack with the most series devices and the farthest input. A unit test compares the rule once with a search over every evaluating state.
- The precharge arc from CLK falling to X falling is taken after an evaluation in the slowest-to-precharge state, which for the CDL cells is both stacks evaluated.

Rise-fall row
-------------

The specification's rise-fall figure (skew_CELL) of a dynamic cell is the largest difference between an evaluate delay and the precharge delay, over every evaluating data state, as a share of the smaller of the two, at the middle slew and load, with FCLK switching with CLK. The precharge delay is taken after the same state evaluated. Both the fastest and the slowest evaluating state therefore count. At tt the all-high state of windo_cdlao22_1 gives 25.9% and at ss the state C = D = 1 gives 23.2%, so a check of one state alone could pass a cell that fails.

Precharge through held-on footers
---------------------------------

A cell whose FCLK is held high (the footers of stages 3 and 5 in mode 00) cannot precharge until its inputs have fallen, because its stack stays on and fights the precharge device. Its X falls only after the stage before it has fallen. In a chain of three windo_dand2f_1 stages with the later footers held on (``dand2f_chain_ss.sp``), the third X fell 373 ps after CLK at ss, against 252 ps for a single footed stage, and with a 400 ps low phase it was still at 0.54 V when CLK rose again.

- Each dynamic cell has a precharge-ripple arc from each data input falling to X falling, taken with CLK low and FCLK high (``when`` CLK low and FCLK high in Liberty). The side inputs are low.
- A data input that is low in precharge must be low before CLK rises. The block's SDC states this with set_data_check from CLK rising at the cell to the falling edge of each such pin, so the signed-off low phase covers the whole precharge chain.
- The block's test-mode bench also runs mode 00 at the signed-off clock, with the slowest precharge chain exercised, and checks that no stage starts evaluation with X still high.

Keeper margins of the CDL cells
-------------------------------

The keeper rows measure the lowest dynamic node above the switching threshold of its output gate. The output gate of a CDL cell is a NAND2 of two dynamic nodes. Its threshold is found by a DC sweep of the gate alone in two ways: with the other input at VDD, and with both inputs tied together. With both inputs falling the two pull-ups work together and the threshold rises (0.818 V against 0.885 V at tt, 0.756 V against 0.817 V at ss, ``cdlao22_margin_*.sp``).

- In a cycle where only one dynamic node can droop, the margin is that node against the threshold with the other input at VDD.
- In a cycle where both nodes can droop (for example after A = B = C = D = 1 evaluated, then A and C rise with B = D = 0), the margin is the lower of the two nodes against the tied threshold. The true switching point for two unequal inputs lies between the two thresholds, so this errs on the safe side. A margin is reported for each cycle and the row takes the least.
- The noise pulse of keeper_noise is applied to the inputs of one stack at a time, and also to all stacks at once, and each result is judged by the rule above.
