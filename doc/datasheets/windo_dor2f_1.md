<!-- written by make datasheets (python3 -m char.datasheet) from make lib and signoff run signoff/windo.toml of 94621e5 -->
# windo_dor2f_1

Footed domino OR2. Figures are from make lib and signoff run signoff/windo.toml of 94621e5, at tt (1.80 V, 25 C) and ss (1.60 V, 100 C).

![layout of windo_dor2f_1](windo_dor2f_1.svg)

Layout layers: N-well dashed, diffusion green, tap teal, poly red, licon black, li1 blue, mcon dark purple, met1 light purple.

## Function

| CLK | FCLK | X |
|---|---|---|
| 0 | any | 0 (precharge) |
| 1 | 1 | (A) \| (B), rising at most once |
| 1 | 0 | held |

## Pins

| pin | direction | capacitance tt (fF) | capacitance ss (fF) |
|---|---|---|---|
| A | input | 1.39 | 1.36 |
| B | input | 1.4 | 1.37 |
| CLK | input, clock | 1.65 | 1.63 |
| FCLK | input | 1.07 | 1.04 |
| X | output |  |  |

Port order: `A B CLK FCLK VGND VNB VPB VPWR X`.

## Legal states and input rules

While CLK is low, FCLK must be low or at least one input of each stack must be low. The stacks are (A) and (B). Its legal setting in signoff is `CLK | !FCLK | !(A | B)`.

| FCLK | A and B while CLK is low | rule |
|---|---|---|
| tied to CLK (first stage) | may be high | stable before CLK rises, because a discharged stack can't recover |
| held high, or driven by FT1 or FT2 | low | may rise once while CLK is high |

## Timing and energy

At an input slew of 122 ps and a load of 5.48 fF. Energy is the internal energy of the arc, without the load's own.

The evaluate arc from CLK is taken with FCLK switching with CLK, and the arc from FCLK with CLK already high, each in the slowest state with one stack on. A ripple arc is X falling after a data input falls while CLK is low and FCLK is high.

| arc | kind | when | delay tt (ps) | delay ss (ps) | energy tt (fJ) | energy ss (fJ) |
|---|---|---|---|---|---|---|
| CLK rise to X rise | evaluate |  | 191.4 | 285.9 | 14.9 | 12.3 |
| CLK fall to X fall | precharge | `!A&B` | 193.3 | 265.8 | 34.3 | 27.4 |
| CLK fall to X fall | precharge | `A&!B` | 193.3 | 265.8 | 34.3 | 27.4 |
| CLK fall to X fall | precharge | `A&B` | 200.1 | 274.9 | 35.8 | 28.5 |
| FCLK rise to X rise | evaluate |  | 187.5 | 279.6 | 17.8 | 14.5 |
| A rise to X rise | evaluate |  | 176.4 | 258.1 | 17.6 | 14.4 |
| A fall to X fall | ripple | `!CLK&FCLK` | 54.61 | 96.37 | 37.1 | 25 |
| B rise to X rise | evaluate |  | 176.1 | 257.6 | 17.3 | 14.1 |
| B fall to X fall | ripple | `!CLK&FCLK` | 54.36 | 95.92 | 37.3 | 25.2 |

## Leakage

| corner | mean over states (nW) | least (nW) | state | greatest (nW) | state |
|---|---|---|---|---|---|
| tt | 0.0217 | 0.017 | `A&!B&CLK&FCLK&X` | 0.0275 | `A&B&!CLK&!FCLK&!X` |
| ss | 0.0252 | 0.0186 | `!A&B&CLK&FCLK&X` | 0.033 | `A&B&!CLK&!FCLK&!X` |

## Specification

| row | figure | limit | tt | ss | status |
|---|---|---|---|---|---|
| precharge_dor2f_1 | highest output while the clock is low, over every legal input state | at most 10 % of vdd | 0.0207 | 0.0334 | met |
| keeper_share_dor2f_1 | lowest dynamic node above the switching threshold of its output gate, worst charge-sharing history | at least 0 mV | 829 | 699 | met |
| keeper_noise_dor2f_1 | lowest dynamic node above the switching threshold of its output gate, 40% of vdd on the stack inputs for the test-mode evaluation phase | at least 0 mV | 665 | 701 | met |
| skew_dor2f_1 | rise against fall delay at the middle slew and load, as a share of the smaller | at most 15 % | 9.16 | 8.4 | met |

## Area

| cell | width (um) | height (um) | area (um2) | ratio |
|---|---|---|---|---|
| windo_dor2f_1 | 5.52 | 2.72 | 15.01 | 1.00 |
| sky130_fd_sc_hd__or2_1 | 2.30 | 2.72 | 6.26 | 2.40 |

## Devices

9 devices: 5 nfet_01v8, 4 pfet_01v8_hvt.

| device | model | W / L (um) | reason |
|---|---|---|---|
| XFEEDBACKP | pfet_01v8_hvt | 0.42 / 0.15 | feedback inverter that drives the keeper's gate, so that X carries no keeper gate and the keeper slows evaluation by less than 10% |
| XFEEDBACKN | nfet_01v8 | 0.42 / 0.15 | feedback inverter that drives the keeper's gate |
