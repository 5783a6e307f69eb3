<!-- written by python3 -m char.compare (make kit-comparison) from make lib JOBS=7 of 1eaa90f -->
# Windo cells beside the kit

Each Windo cell is set beside the sky130_fd_sc_hd cell of the nearest function. Both were characterised by the project's characteriser (char) on the netlist that `signoff extract` writes, with the kit's combined device models, in one run: make lib JOBS=7 of 1eaa90f. Delays and energies are taken at the middle slew (122 ps) and the middle load of each cell's grid (5.48 fF at drive 1).

A dynamic cell is compared by its slowest evaluate arc from a data input, which every stage after the first sees. Its evaluate arc from CLK, which a first stage sees, is set beside the same kit delay. The kit cell gives its slowest arc from an input to its output, either edge. Energy is that of one evaluate and the largest precharge of a dynamic cell, and of one rise and fall of the static cell's slowest arc: the internal energy and the charging of the input pins that switch (CLK and FCLK, or the arc's input), without the load's own. windo_tclkmux2_1 passes its inputs to its outputs through transmission gates, so its supply gives almost nothing and its input pins carry the energy. A ratio above 1.0 means that the Windo cell is the larger, slower or costlier.

## tt_025C_1v80

| Windo cell | kit cell | figure | Windo | kit | ratio |
|---|---|---|---|---|---|
| windo_dand2f_1 | sky130_fd_sc_hd__and2_1 | area (um2) | 15.01 | 6.256 | 2.40 |
| windo_dand2f_1 | sky130_fd_sc_hd__and2_1 | slowest arc from a data input (ps) | 188.4 | 205.1 | 0.92 |
| windo_dand2f_1 | sky130_fd_sc_hd__and2_1 | evaluate arc from CLK (ps) | 183.6 | 205.1 | 0.90 |
| windo_dand2f_1 | sky130_fd_sc_hd__and2_1 | energy of one rise and fall, with the input pins (fJ) | 69.42 | 26.41 | 2.63 |
| windo_dand2f_1 | sky130_fd_sc_hd__and2_1 | leakage, mean over states (nW) | 0.01966 | 0.01266 | 1.55 |
| windo_dor2f_1 | sky130_fd_sc_hd__or2_1 | area (um2) | 15.01 | 6.256 | 2.40 |
| windo_dor2f_1 | sky130_fd_sc_hd__or2_1 | slowest arc from a data input (ps) | 176.4 | 287.3 | 0.61 |
| windo_dor2f_1 | sky130_fd_sc_hd__or2_1 | evaluate arc from CLK (ps) | 191.4 | 287.3 | 0.67 |
| windo_dor2f_1 | sky130_fd_sc_hd__or2_1 | energy of one rise and fall, with the input pins (fJ) | 59.46 | 25.66 | 2.32 |
| windo_dor2f_1 | sky130_fd_sc_hd__or2_1 | leakage, mean over states (nW) | 0.02168 | 0.01136 | 1.91 |
| windo_cdlao22_1 | sky130_fd_sc_hd__a22o_1 | area (um2) | 65.06 | 8.758 | 7.43 |
| windo_cdlao22_1 | sky130_fd_sc_hd__a22o_1 | slowest arc from a data input (ps) | 252.5 | 272.8 | 0.93 |
| windo_cdlao22_1 | sky130_fd_sc_hd__a22o_1 | evaluate arc from CLK (ps) | 322.4 | 272.8 | 1.18 |
| windo_cdlao22_1 | sky130_fd_sc_hd__a22o_1 | energy of one rise and fall, with the input pins (fJ) | 230.9 | 43.41 | 5.32 |
| windo_cdlao22_1 | sky130_fd_sc_hd__a22o_1 | leakage, mean over states (nW) | 0.5216 | 0.01688 | 30.90 |
| windo_cdlao21_1 | sky130_fd_sc_hd__a21o_1 | area (um2) | 66.31 | 7.507 | 8.83 |
| windo_cdlao21_1 | sky130_fd_sc_hd__a21o_1 | slowest arc from a data input (ps) | 240.8 | 225.5 | 1.07 |
| windo_cdlao21_1 | sky130_fd_sc_hd__a21o_1 | evaluate arc from CLK (ps) | 331.8 | 225.5 | 1.47 |
| windo_cdlao21_1 | sky130_fd_sc_hd__a21o_1 | energy of one rise and fall, with the input pins (fJ) | 244 | 36.57 | 6.67 |
| windo_cdlao21_1 | sky130_fd_sc_hd__a21o_1 | leakage, mean over states (nW) | 1.372 | 0.01185 | 115.78 |
| windo_dmux2f_1 | sky130_fd_sc_hd__mux2_1 | area (um2) | 17.52 | 11.26 | 1.56 |
| windo_dmux2f_1 | sky130_fd_sc_hd__mux2_1 | slowest arc from a data input (ps) | 213.4 | 363.8 | 0.59 |
| windo_dmux2f_1 | sky130_fd_sc_hd__mux2_1 | evaluate arc from CLK (ps) | 208.8 | 363.8 | 0.57 |
| windo_dmux2f_1 | sky130_fd_sc_hd__mux2_1 | energy of one rise and fall, with the input pins (fJ) | 78.18 | 57.8 | 1.35 |
| windo_dmux2f_1 | sky130_fd_sc_hd__mux2_1 | leakage, mean over states (nW) | 0.02561 | 0.02198 | 1.17 |
| windo_tclkdly_1 | sky130_fd_sc_hd__clkdlybuf4s50_1 | area (um2) | 40.04 | 10.01 | 4.00 |
| windo_tclkdly_1 | sky130_fd_sc_hd__clkdlybuf4s50_1 | slowest arc from a data input (ps) | 504.2 | 554.2 | 0.91 |
| windo_tclkdly_1 | sky130_fd_sc_hd__clkdlybuf4s50_1 | energy of one rise and fall, with the input pins (fJ) | 77.05 | 76.28 | 1.01 |
| windo_tclkdly_1 | sky130_fd_sc_hd__clkdlybuf4s50_1 | leakage, mean over states (nW) | 0.03231 | 0.01667 | 1.94 |
| windo_tclkmux2_1 | sky130_fd_sc_hd__mux2_1 | area (um2) | 61.31 | 11.26 | 5.44 |
| windo_tclkmux2_1 | sky130_fd_sc_hd__mux2_1 | slowest arc from a data input (ps) | 146.5 | 363.8 | 0.40 |
| windo_tclkmux2_1 | sky130_fd_sc_hd__mux2_1 | energy of one rise and fall, with the input pins (fJ) | 42.02 | 57.8 | 0.73 |
| windo_tclkmux2_1 | sky130_fd_sc_hd__mux2_1 | leakage, mean over states (nW) | 0.1067 | 0.02198 | 4.85 |

## ss_100C_1v60

| Windo cell | kit cell | figure | Windo | kit | ratio |
|---|---|---|---|---|---|
| windo_dand2f_1 | sky130_fd_sc_hd__and2_1 | area (um2) | 15.01 | 6.256 | 2.40 |
| windo_dand2f_1 | sky130_fd_sc_hd__and2_1 | slowest arc from a data input (ps) | 285.6 | 305.8 | 0.93 |
| windo_dand2f_1 | sky130_fd_sc_hd__and2_1 | evaluate arc from CLK (ps) | 291.5 | 305.8 | 0.95 |
| windo_dand2f_1 | sky130_fd_sc_hd__and2_1 | energy of one rise and fall, with the input pins (fJ) | 55.48 | 21.22 | 2.61 |
| windo_dand2f_1 | sky130_fd_sc_hd__and2_1 | leakage, mean over states (nW) | 0.02272 | 0.01417 | 1.60 |
| windo_dor2f_1 | sky130_fd_sc_hd__or2_1 | area (um2) | 15.01 | 6.256 | 2.40 |
| windo_dor2f_1 | sky130_fd_sc_hd__or2_1 | slowest arc from a data input (ps) | 258.1 | 469.3 | 0.55 |
| windo_dor2f_1 | sky130_fd_sc_hd__or2_1 | evaluate arc from CLK (ps) | 285.9 | 469.3 | 0.61 |
| windo_dor2f_1 | sky130_fd_sc_hd__or2_1 | energy of one rise and fall, with the input pins (fJ) | 47.64 | 20.45 | 2.33 |
| windo_dor2f_1 | sky130_fd_sc_hd__or2_1 | leakage, mean over states (nW) | 0.02525 | 0.01498 | 1.69 |
| windo_cdlao22_1 | sky130_fd_sc_hd__a22o_1 | area (um2) | 65.06 | 8.758 | 7.43 |
| windo_cdlao22_1 | sky130_fd_sc_hd__a22o_1 | slowest arc from a data input (ps) | 392.4 | 395.8 | 0.99 |
| windo_cdlao22_1 | sky130_fd_sc_hd__a22o_1 | evaluate arc from CLK (ps) | 498.5 | 395.8 | 1.26 |
| windo_cdlao22_1 | sky130_fd_sc_hd__a22o_1 | energy of one rise and fall, with the input pins (fJ) | 183.7 | 35.05 | 5.24 |
| windo_cdlao22_1 | sky130_fd_sc_hd__a22o_1 | leakage, mean over states (nW) | 0.6087 | 0.02561 | 23.77 |
| windo_cdlao21_1 | sky130_fd_sc_hd__a21o_1 | area (um2) | 66.31 | 7.507 | 8.83 |
| windo_cdlao21_1 | sky130_fd_sc_hd__a21o_1 | slowest arc from a data input (ps) | 372.7 | 321.1 | 1.16 |
| windo_cdlao21_1 | sky130_fd_sc_hd__a21o_1 | evaluate arc from CLK (ps) | 505.7 | 321.1 | 1.57 |
| windo_cdlao21_1 | sky130_fd_sc_hd__a21o_1 | energy of one rise and fall, with the input pins (fJ) | 193.4 | 29.39 | 6.58 |
| windo_cdlao21_1 | sky130_fd_sc_hd__a21o_1 | leakage, mean over states (nW) | 1.585 | 0.01926 | 82.28 |
| windo_dmux2f_1 | sky130_fd_sc_hd__mux2_1 | area (um2) | 17.52 | 11.26 | 1.56 |
| windo_dmux2f_1 | sky130_fd_sc_hd__mux2_1 | slowest arc from a data input (ps) | 331 | 611.7 | 0.54 |
| windo_dmux2f_1 | sky130_fd_sc_hd__mux2_1 | evaluate arc from CLK (ps) | 336.8 | 611.7 | 0.55 |
| windo_dmux2f_1 | sky130_fd_sc_hd__mux2_1 | energy of one rise and fall, with the input pins (fJ) | 62.72 | 45.83 | 1.37 |
| windo_dmux2f_1 | sky130_fd_sc_hd__mux2_1 | leakage, mean over states (nW) | 0.02784 | 0.02372 | 1.17 |
| windo_tclkdly_1 | sky130_fd_sc_hd__clkdlybuf4s50_1 | area (um2) | 40.04 | 10.01 | 4.00 |
| windo_tclkdly_1 | sky130_fd_sc_hd__clkdlybuf4s50_1 | slowest arc from a data input (ps) | 838 | 853.8 | 0.98 |
| windo_tclkdly_1 | sky130_fd_sc_hd__clkdlybuf4s50_1 | energy of one rise and fall, with the input pins (fJ) | 61.14 | 60.83 | 1.01 |
| windo_tclkdly_1 | sky130_fd_sc_hd__clkdlybuf4s50_1 | leakage, mean over states (nW) | 0.03748 | 0.0241 | 1.56 |
| windo_tclkmux2_1 | sky130_fd_sc_hd__mux2_1 | area (um2) | 61.31 | 11.26 | 5.44 |
| windo_tclkmux2_1 | sky130_fd_sc_hd__mux2_1 | slowest arc from a data input (ps) | 235.6 | 611.7 | 0.39 |
| windo_tclkmux2_1 | sky130_fd_sc_hd__mux2_1 | energy of one rise and fall, with the input pins (fJ) | 67.88 | 45.83 | 1.48 |
| windo_tclkmux2_1 | sky130_fd_sc_hd__mux2_1 | leakage, mean over states (nW) | 0.1102 | 0.02372 | 4.64 |
