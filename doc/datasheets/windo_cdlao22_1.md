<!-- written by make datasheets (python3 -m char.datasheet) from make lib and signoff run signoff/windo.toml of 94621e5 -->
# windo_cdlao22_1

Compound domino AND-OR 2-2. Figures are from make lib and signoff run signoff/windo.toml of 94621e5, at tt (1.80 V, 25 C) and ss (1.60 V, 100 C).

![layout of windo_cdlao22_1](windo_cdlao22_1.svg)

Layout layers: N-well dashed, diffusion green, tap teal, poly red, licon black, li1 blue, mcon dark purple, met1 light purple.

## Function

| CLK | FCLK | X |
|---|---|---|
| 0 | any | 0 (precharge) |
| 1 | 1 | (A & B) \| (C & D), rising at most once |
| 1 | 0 | held |

## Pins

| pin | direction | capacitance tt (fF) | capacitance ss (fF) |
|---|---|---|---|
| A | input | 2.64 | 2.58 |
| B | input | 3.08 | 3.01 |
| C | input | 2.43 | 2.37 |
| D | input | 2.92 | 2.85 |
| CLK | input, clock | 7.9 | 7.78 |
| FCLK | input | 8.22 | 8.09 |
| X | output |  |  |

Port order: `A B C D CLK FCLK VGND VNB VPB VPWR X`.

## Legal states and input rules

While CLK is low, FCLK must be low or at least one input of each stack must be low. The stacks are (A, B) and (C, D). Its legal setting in signoff is `CLK | !FCLK | !((A & B) | (C & D))`.

| FCLK | A, B, C and D while CLK is low | rule |
|---|---|---|
| tied to CLK (first stage) | may be high | stable before CLK rises, because a discharged stack can't recover |
| held high, or driven by FT1 or FT2 | low | may rise once while CLK is high |

## Timing and energy

At an input slew of 122 ps and a load of 5.48 fF. Energy is the internal energy of the arc, without the load's own.

The evaluate arc from CLK is taken with FCLK switching with CLK, and the arc from FCLK with CLK already high, each in the slowest state with one stack on. A ripple arc is X falling after a data input falls while CLK is low and FCLK is high.

| arc | kind | when | delay tt (ps) | delay ss (ps) | energy tt (fJ) | energy ss (fJ) |
|---|---|---|---|---|---|---|
| CLK rise to X rise | evaluate |  | 322.4 | 498.5 | 31.4 | 26.2 |
| CLK fall to X fall | precharge | `!A&!B&C&D` | 296.9 | 441.4 | 111 | 87.6 |
| CLK fall to X fall | precharge | `!A&B&C&D` | 296.9 | 441.4 | 111 | 87.6 |
| CLK fall to X fall | precharge | `A&!B&C&D` | 296.9 | 441.5 | 111 | 87.6 |
| CLK fall to X fall | precharge | `A&B&!C&!D` | 303 | 450.3 | 112 | 88.4 |
| CLK fall to X fall | precharge | `A&B&!C&D` | 303 | 450.3 | 112 | 88.4 |
| CLK fall to X fall | precharge | `A&B&C&!D` | 303 | 450.3 | 112 | 88.4 |
| CLK fall to X fall | precharge | `A&B&C&D` | 318.5 | 473.9 | 147 | 117 |
| FCLK rise to X rise | evaluate |  | 251.8 | 398 | 27.8 | 23.4 |
| A rise to X rise | evaluate |  | 246.6 | 377.8 | 33.2 | 27.4 |
| A fall to X fall | ripple | `!CLK&FCLK&B` | 142.3 | 253.4 | 85.6 | 64.6 |
| B rise to X rise | evaluate |  | 252.5 | 392.4 | 32.7 | 27 |
| B fall to X fall | ripple | `!CLK&FCLK&A` | 158.2 | 273.9 | 91.2 | 68.6 |
| C rise to X rise | evaluate |  | 243.4 | 371.9 | 33.7 | 27.9 |
| C fall to X fall | ripple | `!CLK&FCLK&D` | 137 | 246.4 | 85.1 | 64.2 |
| D rise to X rise | evaluate |  | 249.2 | 386.5 | 33.1 | 27.4 |
| D fall to X fall | ripple | `!CLK&FCLK&C` | 153 | 266.9 | 90.8 | 68.3 |

## Leakage

| corner | mean over states (nW) | least (nW) | state | greatest (nW) | state |
|---|---|---|---|---|---|
| tt | 0.522 | 0.0459 | `A&B&!C&!D&CLK&FCLK&X` | 12.2 | `A&B&C&D&CLK&FCLK&X` |
| ss | 0.609 | 0.0477 | `!A&!B&!C&!D&CLK&FCLK&!X` | 11.9 | `A&B&C&D&CLK&FCLK&X` |

## Specification

| row | figure | limit | tt | ss | status |
|---|---|---|---|---|---|
| precharge_cdlao22_1 | highest output while the clock is low, over every legal input state | at most 10 % of vdd | 0.45 | 0.711 | met |
| keeper_share_cdlao22_1 | lowest dynamic node above the switching threshold of its output gate, worst charge-sharing history | at least 0 mV | 776 | 640 | met |
| keeper_noise_cdlao22_1 | lowest dynamic node above the switching threshold of its output gate, 40% of vdd on the stack inputs for the test-mode evaluation phase | at least 0 mV | 854 | 748 | met |
| skew_cdlao22_1 | rise against fall delay at the middle slew and load, as a share of the smaller | at most 15 % | 12.9 | 12.5 | met |

## Area

| cell | width (um) | height (um) | area (um2) | ratio |
|---|---|---|---|---|
| windo_cdlao22_1 | 23.92 | 2.72 | 65.06 | 1.00 |
| sky130_fd_sc_hd__a22o_1 | 3.22 | 2.72 | 8.76 | 7.43 |

## Devices

33 devices: 18 nfet_01v8, 15 pfet_01v8_hvt.

| device | model | W / L (um) | reason |
|---|---|---|---|
| XPULLUP | pfet_01v8_hvt | 0.65 / 0.15 | always on, with XPULLUP_F2, under both NAND2 pull-ups, so that with all four inputs high X rises only 12 to 13% sooner than with one stack (18 to 22% with a plain NAND2), which holds the rise-fall row |
| XPULLUP_F2 | pfet_01v8_hvt | 0.65 / 0.15 | second finger of XPULLUP |
| XCLEAR | nfet_01v8 | 0.42 / 3.5 | pulls X low while CLK is low beside the NAND2 pull-down; its 3.5 um channel slows precharge from tt to ss as evaluation slows, and keeps X above 0.9 VDD while a stack held on by FCLK fights the precharge devices; it lets go of X about 100 ps after CLK rises, so with FCLK 20 to 150 ps after CLK, X rises up to 25 ps (tt) and 37 ps (ss) later than the later of the CLK and FCLK arcs |
| XCLOCKP | pfet_01v8_hvt | 1 / 0.15 | inverter on CLK that drives the gate of XCLEAR (clkb) |
| XCLOCKN | nfet_01v8 | 0.65 / 0.15 | inverter on CLK that drives the gate of XCLEAR (clkb) |
