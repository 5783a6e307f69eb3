<!-- written by make datasheets (python3 -m char.datasheet) from make lib and signoff run signoff/windo.toml of 94621e5 -->
# windo_dmux2f_1

Footed domino 2:1 multiplexer with a dual-rail select. Figures are from make lib and signoff run signoff/windo.toml of 94621e5, at tt (1.80 V, 25 C) and ss (1.60 V, 100 C).

![layout of windo_dmux2f_1](windo_dmux2f_1.svg)

Layout layers: N-well dashed, diffusion green, tap teal, poly red, licon black, li1 blue, mcon dark purple, met1 light purple.

## Function

| CLK | FCLK | X |
|---|---|---|
| 0 | any | 0 (precharge) |
| 1 | 1 | (A1 & S) \| (A0 & SN), rising at most once |
| 1 | 0 | held |

## Pins

| pin | direction | capacitance tt (fF) | capacitance ss (fF) |
|---|---|---|---|
| A0 | input | 1.34 | 1.31 |
| A1 | input | 1.46 | 1.43 |
| S | input | 1.43 | 1.4 |
| SN | input | 1.37 | 1.33 |
| CLK | input, clock | 1.27 | 1.25 |
| FCLK | input | 2.4 | 2.32 |
| X | output |  |  |

Port order: `A0 A1 S SN CLK FCLK VGND VNB VPB VPWR X`.

## Legal states and input rules

A state is legal where `!(S & SN) & (CLK | !FCLK | !((S & A1) | (SN & A0)))` holds.

- S and SN are a dual-rail pair and are never high together. Both are low while CLK is low, and exactly one of them rises while CLK is high.
- A0 and A1 are static data. They may be high while CLK is low, and they must be stable before CLK rises.

| FCLK | A1, S, A0 and SN while CLK is low | rule |
|---|---|---|
| tied to CLK (first stage) | may be high where the rules above allow | stable before CLK rises, because a discharged stack can't recover |
| held high, or driven by FT1 or FT2 | low | may rise once while CLK is high |

## Timing and energy

At an input slew of 122 ps and a load of 5.48 fF. Energy is the internal energy of the arc, without the load's own.

The evaluate arc from CLK is taken with FCLK switching with CLK, and the arc from FCLK with CLK already high, each in the slowest state with one stack on. A ripple arc is X falling after a data input falls while CLK is low and FCLK is high.

| arc | kind | when | delay tt (ps) | delay ss (ps) | energy tt (fJ) | energy ss (fJ) |
|---|---|---|---|---|---|---|
| CLK rise to X rise | evaluate |  | 208.8 | 336.8 | 19.3 | 16.2 |
| CLK fall to X fall | precharge | `!A0&A1&S&!SN` | 212.6 | 290.6 | 44 | 35.1 |
| CLK fall to X fall | precharge | `A0&!A1&!S&SN` | 212.6 | 290.6 | 44 | 35.1 |
| CLK fall to X fall | precharge | `A0&A1&!S&SN` | 225.4 | 308.4 | 47 | 37.4 |
| CLK fall to X fall | precharge | `A0&A1&S&!SN` | 225.4 | 308.4 | 47 | 37.4 |
| FCLK rise to X rise | evaluate |  | 205.6 | 331.4 | 22 | 18.2 |
| A0 rise to X rise | evaluate |  | 210.9 | 321.1 | 22 | 18.1 |
| A0 fall to X fall | ripple | `!CLK&FCLK&SN` | 65.47 | 113.2 | 44.7 | 31.5 |
| A1 rise to X rise | evaluate |  | 211.6 | 322.3 | 22 | 18.2 |
| A1 fall to X fall | ripple | `!CLK&FCLK&S` | 66.11 | 114.3 | 44.9 | 31.7 |
| S rise to X rise | evaluate |  | 213.4 | 331 | 22 | 18.2 |
| S fall to X fall | ripple | `!CLK&FCLK&A1` | 80.01 | 129.9 | 48 | 33.8 |
| SN rise to X rise | evaluate |  | 212.5 | 329.4 | 21.7 | 17.9 |
| SN fall to X fall | ripple | `!CLK&FCLK&A0` | 79.07 | 128.2 | 48.2 | 33.9 |

## Leakage

| corner | mean over states (nW) | least (nW) | state | greatest (nW) | state |
|---|---|---|---|---|---|
| tt | 0.0256 | 0.0173 | `!A0&A1&S&!SN&CLK&FCLK&X` | 0.0398 | `A0&A1&!S&SN&!CLK&!FCLK&!X` |
| ss | 0.0278 | 0.0111 | `!A0&!A1&!S&!SN&CLK&FCLK&!X` | 0.0504 | `A0&A1&S&!SN&!CLK&!FCLK&!X` |

## Specification

| row | figure | limit | tt | ss | status |
|---|---|---|---|---|---|
| precharge_dmux2f_1 | highest output while the clock is low, over every legal input state | at most 10 % of vdd | 0.0452 | 0.0647 | met |
| keeper_share_dmux2f_1 | lowest dynamic node above the switching threshold of its output gate, worst charge-sharing history | at least 0 mV | 806 | 672 | met |
| keeper_noise_dmux2f_1 | lowest dynamic node above the switching threshold of its output gate, 40% of vdd on the stack inputs for the test-mode evaluation phase | at least 0 mV | 933 | 832 | met |
| skew_dmux2f_1 | rise against fall delay at the middle slew and load, as a share of the smaller | at most 15 % | 8.06 | 9.52 | met |

## Area

| cell | width (um) | height (um) | area (um2) | ratio |
|---|---|---|---|---|
| windo_dmux2f_1 | 6.44 | 2.72 | 17.52 | 1.00 |
| sky130_fd_sc_hd__mux2_1 | 4.14 | 2.72 | 11.26 | 1.56 |

## Devices

12 devices: 8 nfet_01v8, 4 pfet_01v8_hvt.

| device | model | W / L (um) | reason |
|---|---|---|---|
| XFEEDBACKP | pfet_01v8_hvt | 0.42 / 0.15 | feedback inverter that drives the keeper's gate, so that X carries no keeper gate and the keeper slows evaluation by less than 10% |
| XFEEDBACKN | nfet_01v8 | 0.68 / 0.15 | feedback inverter that drives the keeper's gate |
| XFOOTER_F2 | nfet_01v8 | 0.68 / 0.15 | second footer finger, which speeds the evaluate arc from CLK |
