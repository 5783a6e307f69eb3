<!-- written by make datasheets (python3 -m char.datasheet) from make lib and signoff run signoff/windo.toml of 94621e5 -->
# windo_cdlao21_1

Compound domino AND-OR 2-1. Figures are from make lib and signoff run signoff/windo.toml of 94621e5, at tt (1.80 V, 25 C) and ss (1.60 V, 100 C).

![layout of windo_cdlao21_1](windo_cdlao21_1.svg)

Layout layers: N-well dashed, diffusion green, tap teal, poly red, licon black, li1 blue, mcon dark purple, met1 light purple.

## Function

| CLK | FCLK | X |
|---|---|---|
| 0 | any | 0 (precharge) |
| 1 | 1 | (A & B) \| (C), rising at most once |
| 1 | 0 | held |

## Pins

| pin | direction | capacitance tt (fF) | capacitance ss (fF) |
|---|---|---|---|
| A | input | 2.65 | 2.59 |
| B | input | 3.12 | 3.06 |
| C | input | 2.63 | 2.57 |
| CLK | input, clock | 7.58 | 7.47 |
| FCLK | input | 8 | 7.86 |
| X | output |  |  |

Port order: `A B C CLK FCLK VGND VNB VPB VPWR X`.

## Legal states and input rules

While CLK is low, FCLK must be low or at least one input of each stack must be low. The stacks are (A, B) and (C). Its legal setting in signoff is `CLK | !FCLK | !((A & B) | C)`.

| FCLK | A, B and C while CLK is low | rule |
|---|---|---|
| tied to CLK (first stage) | may be high | stable before CLK rises, because a discharged stack can't recover |
| held high, or driven by FT1 or FT2 | low | may rise once while CLK is high |

## Timing and energy

At an input slew of 122 ps and a load of 5.48 fF. Energy is the internal energy of the arc, without the load's own.

The evaluate arc from CLK is taken with FCLK switching with CLK, and the arc from FCLK with CLK already high, each in the slowest state with one stack on. A ripple arc is X falling after a data input falls while CLK is low and FCLK is high.

| arc | kind | when | delay tt (ps) | delay ss (ps) | energy tt (fJ) | energy ss (fJ) |
|---|---|---|---|---|---|---|
| CLK rise to X rise | evaluate |  | 331.8 | 505.7 | 36 | 29.3 |
| CLK fall to X fall | precharge | `!A&!B&C` | 290.2 | 433.3 | 120 | 95.1 |
| CLK fall to X fall | precharge | `!A&B&C` | 290.2 | 433.3 | 120 | 95.1 |
| CLK fall to X fall | precharge | `A&!B&C` | 290.2 | 433.3 | 120 | 95.1 |
| CLK fall to X fall | precharge | `A&B&!C` | 298.1 | 442 | 126 | 99.6 |
| CLK fall to X fall | precharge | `A&B&C` | 312.5 | 464 | 158 | 125 |
| FCLK rise to X rise | evaluate |  | 240 | 378.3 | 28.3 | 23.7 |
| C rise to X rise | evaluate |  | 212.8 | 317.7 | 33.8 | 28 |
| C fall to X fall | ripple | `!CLK&FCLK` | 159.7 | 271.1 | 101 | 76.8 |
| A rise to X rise | evaluate |  | 234.9 | 357.9 | 33.2 | 27.4 |
| A fall to X fall | ripple | `!CLK&FCLK&B` | 139.6 | 245.9 | 99.8 | 76 |
| B rise to X rise | evaluate |  | 240.8 | 372.7 | 32.7 | 27 |
| B fall to X fall | ripple | `!CLK&FCLK&A` | 155.6 | 266.7 | 105 | 79.9 |

## Leakage

| corner | mean over states (nW) | least (nW) | state | greatest (nW) | state |
|---|---|---|---|---|---|
| tt | 1.37 | 0.0462 | `A&B&!C&CLK&FCLK&X` | 18 | `A&B&C&CLK&FCLK&X` |
| ss | 1.58 | 0.0492 | `!A&!B&!C&CLK&!FCLK&!X` | 15.6 | `A&B&C&CLK&FCLK&X` |

## Specification

| row | figure | limit | tt | ss | status |
|---|---|---|---|---|---|
| precharge_cdlao21_1 | highest output while the clock is low, over every legal input state | at most 10 % of vdd | 0.597 | 0.951 | met |
| keeper_share_cdlao21_1 | lowest dynamic node above the switching threshold of its output gate, worst charge-sharing history | at least 0 mV | 784 | 650 | met |
| keeper_noise_cdlao21_1 | lowest dynamic node above the switching threshold of its output gate, 40% of vdd on the stack inputs for the test-mode evaluation phase | at least 0 mV | 652 | 671 | met |
| skew_cdlao21_1 | rise against fall delay at the middle slew and load, as a share of the smaller | at most 15 % | 13.5 | 14.2 | met |

## Area

| cell | width (um) | height (um) | area (um2) | ratio |
|---|---|---|---|---|
| windo_cdlao21_1 | 24.38 | 2.72 | 66.31 | 1.00 |
| sky130_fd_sc_hd__a21o_1 | 2.76 | 2.72 | 7.51 | 8.83 |

## Devices

31 devices: 16 nfet_01v8, 15 pfet_01v8_hvt.

| device | model | W / L (um) | reason |
|---|---|---|---|
| XPULLUP | pfet_01v8_hvt | 0.8 / 0.15 | always on, with XPULLUP_F2, under both NAND2 pull-ups, so that with A, B and C high X rises only 12 to 17% sooner than with one stack, which holds the rise-fall row |
| XPULLUP_F2 | pfet_01v8_hvt | 0.8 / 0.15 | second finger of XPULLUP |
| XCLEAR | nfet_01v8 | 0.42 / 5 | pulls X low while CLK is low beside the NAND2 pull-down; its 5 um channel slows precharge from tt to ss as evaluation slows, and keeps X above 0.9 VDD while a stack held on by FCLK fights the precharge devices; it lets go of X only after clkb falls, so with FCLK 50 to 150 ps after CLK, X rises up to 21 ps (tt) and 27 ps (ss) later than the later of the CLK and FCLK arcs |
| XCLOCKP | pfet_01v8_hvt | 1 / 0.15 | inverter on CLK that drives the gate of XCLEAR (clkb) |
| XCLOCKN | nfet_01v8 | 0.65 / 0.15 | inverter on CLK that drives the gate of XCLEAR (clkb) |
