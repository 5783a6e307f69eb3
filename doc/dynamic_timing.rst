Timing and margins of the dynamic cells
=======================================

A dynamic cell of the library (windo_dand2f_1, windo_dor2f_1, windo_cdlao22_1, windo_cdlao22_2, windo_cdlao21_1, windo_dmux2f_1) has a precharge phase (CLK low, X low) and an evaluation phase (CLK high, X rises once if the function is true). A static state is legal when, while CLK is low, FCLK is low or at least one input of each stack is low. An evaluating data state is a legal assignment of the data inputs, held through the evaluation phase, for which the function is true. For windo_cdlao22_1 these are the states with A = B = 1 or C = D = 1, for example A = B = 1 with C = D = 0, C = D = 1 with A = B = 0, and all four high.

Inputs that come from other dynamic cells are high at the start of precharge and fall during it. A cell whose FCLK is held high therefore passes through a fight between its precharge device and its stack for as long as a whole stack is still high. That transient is bounded by the data check below and is not a legal static state.

Evaluate arcs from CLK and FCLK
-------------------------------

The evaluate delay from CLK rising to X rising depends on the data state. In windo_cdlao22_1 both stacks evaluate when all four inputs are high and both NAND2 pull-ups drive X, which makes this the fastest state. On the first windo_cdlao22_1, with a plain NAND2, it took 182.9 ps at tt against 218.6 ps with A = B = 1 alone and 228.7 ps with C = D = 1 alone (Cell sizing). The resized cell narrows the gap with a common pull-up under the NAND2, and all four high still evaluates fastest (280.7 ps against 320.7 ps on its extraction at tt, windo_cdlao22_1 sizing). A table taken with all data inputs high would therefore time the cell too fast.

- The Liberty arc from CLK rising to X rising is taken in the slowest evaluating data state, with FCLK switching with CLK.
- The arc from FCLK rising is taken with CLK already high, FCLK rising 0.5 ns after CLK's ramp has ended (0.75 ns at ss), because FCLK decides X only when it is the later of the two. Rising together, windo_cdlao22_1's clock-bar nfet adds the delay of its in-cell CLK inverter, which the CLK arc already carries (300 ps against 232 ps at tt at one grid point). For setup a timing tool takes the later of CLK's arrival plus the CLK arc and FCLK's arrival plus the FCLK arc, and for hold the earlier, which is on the safe side. The first plan took the FCLK arc with CLK (rule R10), which was its slowest timing on the first cells.
- With FCLK 20 to 150 ps after CLK, windo_cdlao22_1's X rises up to 25 ps (tt) and 37 ps (ss) later than the later of the two arcs, because its clock-bar nfet lets go of X only about 100 ps after CLK. This bounds the lag of a clocked footer at a windo_cdlao22_1 or asks a margin of the block's SDC (Design review findings, F1), and it stands open in signoff/pending.
- Every evaluating state with one stack alone is simulated side by side, as separate instances in the same ngspice process, at each grid point, and the largest delay is kept. No rule per cell kind picks the state, because both stacks of windo_cdlao22_1 are three high and C = D = 1 (the stack on the NAND2 input nearest VGND) was the slower by 4 to 9%.
- For an arc from a data input the side inputs take the slowest static state that keeps the function true through that input.

Precharge arcs
--------------

The precharge arc from CLK falling to X falling is given once for each evaluated state, with a ``when`` condition on the data inputs, so that OpenSTA uses the slowest for setup and the fastest for hold. For the CDL cells the slowest is both stacks evaluated (318.8 ps at tt on the extraction of the resized windo_cdlao22_1) and the fastest one stack (297.3 ps). On the first cell the first-stage case in which the data falls soon after CLK falls was faster still (209.4 ps at tt, against 217.6 ps for one stack), and the hold check of the capture flip-flops is taken against that case by a minimum-delay margin stated in the block's SDC.

Rise-fall row
-------------

The specification's rise-fall figure (skew_CELL) of a dynamic cell is the largest difference between an evaluate delay and the precharge delay, over every evaluating data state, as a share of the smaller of the two, at the middle slew and load, with FCLK switching with CLK. The precharge delay is taken after the same state evaluated. Both the fastest and the slowest evaluating state therefore count. At tt the all-high state of windo_cdlao22_1 gives 25.9% and at ss the state C = D = 1 gives 23.2%, so a check of one state alone could pass a cell that fails.

Precharge through held-on footers
---------------------------------

A cell whose FCLK is held high (the footers of stages 3 and 5 in mode 00) cannot precharge until a whole stack has turned off. Its X falls only after the stage before it has fallen. In a chain of three of the first windo_dand2f_1 stages with the later footers held on (``benches/sizing/dand2f_chain.cir`` at ss, Cell sizing), the third X fell 373 ps after CLK at ss, against 252 ps for a single footed stage, and with a 400 ps low phase it was still at 0.54 V when CLK rose again. The resized cell gives 345 ps against 237 ps (windo_dand2f_1 sizing).

- Each dynamic cell has a precharge-ripple arc from each data input falling to X falling, with CLK low and FCLK high. The other inputs of the same stack are high, so that the falling input turns its stack off, and every other stack is already off. In a CDL cell the last inputs of both stacks can fall together, which is slower (55.9 ps against 29.2 ps for B alone at tt); the data check below carries that difference.
- Every dynamic cell whose footer can be held high has a data check from CLK rising at that cell to the falling edge of its own X. Its setup value is the time the cell's dynamic node needs from X at 50% to within 10% of VDD, taken by the characteriser at each corner. A checked input alone is not enough, because the last stage of a chain drives flip-flops and no later pin would check it (with a 300 ps low phase at ss, a three-stage chain passed checks on its inputs and the third X stayed at 1.6 V).
- Data inputs that are not low in precharge (first-stage inputs, A0 and A1 of windo_dmux2f_1, B and D of a windo_cdlao22 used as a multiplexer) keep the rule of the first plan: stable before CLK rises, by set_data_check to each such pin. In mode 00 such an input can also rise during precharge while its stack partner is still high and its footer is held on, which would pull X up in precharge. The block's SDC therefore also checks that such a pin rises only after its stack partner has fallen at that cell.
- The block's test-mode bench runs mode 00 at the signed-off clock. Its criterion is the one the flip-flops see: every capture is the right value. The vector pair exercises the longest ripple path (stage 1 to stage 5 through the carry chain, with both stacks of each CDL cell falling together), followed by a cycle in which the last cell must not evaluate. This needs a specification row of its own in signoff/slice.toml, because the locked test_good row covers modes 10 and 11 only.

Keeper margins of the CDL cells
-------------------------------

The keeper rows measure the lowest dynamic node above the switching threshold of its output gate. The output gate of a CDL cell is a NAND2 of two dynamic nodes. Its threshold is found by a DC sweep of the gate alone with both inputs tied together. With both inputs falling the two pull-ups work together and the tied threshold is the higher one (0.885 V against 0.818 V with the other input at VDD at tt, 0.817 V against 0.756 V at ss, on the first windo_cdlao22_1, Cell sizing; 0.893 V against 0.825 V at tt on the extraction of the resized cell). A node between the two thresholds still leaves X where it should when the other node is high, so the tied threshold errs on the safe side for any pair of droops.

- Every keeper margin of a CDL cell is the lower dynamic node against the higher of the tied NAND2 threshold and the threshold of the feedback inverter that drives its keeper. If the feedback inverter switched first, the keeper would let go while the NAND2 still held, and a long evaluation phase could leak the node away.
- The noise pulse of keeper_noise is applied to the inputs of one stack at a time, and also to all stacks at once.
- The charge-sharing search of a cell whose footer is driven by FT1 or FT2 also tries present vectors in which a whole stack rises after the footer has turned off at the end of the window. The footer's drain couples below ground as it turns off, and this case was 15 to 20 mV worse than the worst with FCLK switching with CLK.

Cell benches
------------

signoff's spec check runs ``benches/cell_bench.py`` once for each built cell and corner, on its own extraction of the cell. The bench finds each dynamic node by name, ``dyn`` in a cell whose stacks share one node (one stack, or ``nodes = 1`` in char/cells.toml, as in windo_dor2f_1 and windo_dmux2f_1) and ``dyn1``, ``dyn2`` for the stacks of a CDL cell in the order of char/cells.toml, and the feedback node of the same suffix (``fb``, ``fb1``) where the cell has one. A missing node stops the bench, because every keeper figure is read on these nets, and they are the nets that the layout labels for a planted fault.

- Every dynamic node is driven from one swept source with CLK high and FCLK low. The output gate's threshold is where X equals the swept level, which ties both inputs of a NAND2, and a feedback inverter's threshold is where its output equals it. Each node is held to the higher of the output gate's threshold and that of its own feedback inverter, and a keeper figure is the least margin over every node and case.
- The charge-sharing search tries four histories for every pair. The previous vector's inputs fall together as CLK and FCLK start to fall, or once they have fallen. Each of these is tried again with FCLK falling while CLK is still high and a vector with a whole stack high rising after it, which is the end of a test window. The present inputs otherwise rise once CLK has risen. windo_dand2f_1 has 8 pairs, windo_cdlao22_1 has 224 and windo_dmux2f_1 has 96.
- Each legal low-phase state of the precharge search is entered 1.1 ns after CLK falls through 50% and left before the next CLK rise, first FCLK low and then the inputs of the evaluation before it. Both moves lie in the measured window. The return counts, because an input that rises with FCLK low shares the dynamic node with discharged stack nodes. It gave the highest X of the first windo_dand2f_1 at tt, 2.6 mV when A rose with B high (``signoff run signoff/windo.toml --only spec`` on dc6831b).
- The evaluation before each low-phase state is the legal evaluating state with the most inputs high, the first in vector order among equals. For windo_dand2f_1 and windo_cdlao22_1 that is every input high. For windo_dmux2f_1 it is A0, A1 and SN high, because S and SN must never be high together. Falling inputs move first and rising ones start when the falls have ended, so a dual-rail pair never overlaps on the way into or out of a state.
- Present vectors of the charge-sharing search, and the whole stacks raised after a test window, are taken only from legal states. The noise case on every stack at once still holds S and SN of windo_dmux2f_1 at 40% of VDD together, because it is a noise level and not a logic state.
- The noise phase is 25 ns until the block's frequency is signed off, and the bench prints the phase it used as keeper_noise_phase_ns.
- The arcs of windo_tclkmux2_1 are taken in every mode that passes the input and at both levels of each other clock input, each setting as an instance of its own. The rise and fall delays of one instance are compared with each other. tap1_skew_ps and tap2_skew_ps of windo_tclkdly_1 are each tap's rise delay less its fall delay.

Verilog model
-------------

The Verilog model of a dynamic cell drives X low only while CLK is low and FCLK is low or the function is false. With FCLK held high and a stack still on, X keeps the function. The specify block holds the precharge-ripple arcs as well as the evaluate and precharge arcs.

Basis
-----

These rules govern the characteriser, the cell benches and the block's constraints. Three of them replace rules of the first plan that short simulations of the sized schematics showed wrong (Cell sizing), and they take in the findings R1 to R11 of one review of the replacements (Design review findings, Review of the changed rules).
