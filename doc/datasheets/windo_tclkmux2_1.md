<!-- written by make datasheets (python3 -m char.datasheet) from make lib and signoff run signoff/windo.toml of 94621e5 -->
# windo_tclkmux2_1

Footer clock multiplexer, transmission-gate trees. Figures are from make lib and signoff run signoff/windo.toml of 94621e5, at tt (1.80 V, 25 C) and ss (1.60 V, 100 C).

![layout of windo_tclkmux2_1](windo_tclkmux2_1.svg)

Layout layers: N-well dashed, diffusion green, tap teal, poly red, licon black, li1 blue, mcon dark purple, met1 light purple.

## Function

| CTRL1 | CTRL2 | DLY | FT1 | FT2 |
|---|---|---|---|---|
| 0 | 0 | VPWR | VPWR | VPWR |
| 0 | 1 | VPWR | CLK | CLK |
| 1 | 0 | CLK | TAP1 | CLK |
| 1 | 1 | CLK | CLK | TAP2 |

| output | function |
|---|---|
| DLY | `!CTRL1 \| CLK` |
| FT1 | `(CTRL2 & CLK) \| (!CTRL2 & CTRL1 & TAP1) \| (!CTRL2 & !CTRL1)` |
| FT2 | `(CTRL1 & CTRL2 & TAP2) \| (CTRL1 & !CTRL2 & CLK) \| (!CTRL1 & CTRL2 & CLK) \| (!CTRL1 & !CTRL2)` |

## Pins

| pin | direction | capacitance tt (fF) | capacitance ss (fF) |
|---|---|---|---|
| CTRL1 | input | 15 | 14.7 |
| CTRL2 | input | 10.7 | 10.5 |
| CLK | input | 25.1 | 26.2 |
| TAP1 | input | 11.5 | 11.8 |
| TAP2 | input | 13 | 13.4 |
| DLY | output |  |  |
| FT1 | output |  |  |
| FT2 | output |  |  |

Port order: `CTRL1 CTRL2 CLK TAP1 TAP2 VGND VNB VPB VPWR DLY FT1 FT2`.

## Timing and energy

At an input slew of 122 ps and a load of 5.48 fF. Energy is the internal energy of the arc, without the load's own.

A static arc gives the output's rise / fall.

| arc | kind | when | delay tt (ps) | delay ss (ps) | energy tt (fJ) | energy ss (fJ) |
|---|---|---|---|---|---|---|
| CTRL1 to DLY | inverting |  | 199.3 / 84.95 | 296 / 121.4 | 53.1 / 24 | 43.2 / 20.8 |
| CLK to DLY | non-inverting | `CTRL1&!CTRL2` | 58.73 / 59.8 | 81.62 / 86.83 | -35.9 / 35.9 | -29.9 / 29.9 |
| CLK to DLY | non-inverting | `CTRL1&CTRL2` | 58.73 / 59.8 | 81.62 / 86.83 | -28.5 / 28.5 | -24.1 / 24.1 |
| CTRL2 to FT1 | inverting |  | 219.9 / 95.98 | 337.5 / 137.7 | 61.7 / 9.23 | 50.4 / 8.22 |
| CTRL2 to FT1 | non-inverting |  | 111.7 / 211 | 162.7 / 326.9 | 4.33 / 5.48 | 4.26 / 4.12 |
| CTRL1 to FT1 | inverting |  | 368.4 / 161.8 | 598 / 260.5 | 50.2 / 11.4 | 40.3 / 10.3 |
| CLK to FT1 | non-inverting | `!CTRL1&CTRL2` | 69.74 / 66.92 | 99.72 / 95.32 | -35 / 35.1 | -29.1 / 29.1 |
| CLK to FT1 | non-inverting | `CTRL1&CTRL2` | 69.77 / 66.96 | 99.73 / 95.4 | -28.5 / 28.5 | -24.1 / 24.1 |
| TAP1 to FT1 | non-inverting | `CTRL1&!CTRL2` | 133.5 / 132.5 | 205.7 / 211.5 | -16.3 / 16.3 | -13.6 / 13.6 |
| CTRL2 to FT2 | inverting |  | 378 / 162.1 | 619 / 263.4 | 61.7 / 9.23 | 50.4 / 8.24 |
| CTRL2 to FT2 | non-inverting |  | 210.5 / 319.3 | 332.6 / 520.2 | -6.02 / 54.9 | -4.63 / 45.1 |
| CTRL1 to FT2 | inverting |  | 225.4 / 117.7 | 342.2 / 183.7 | 53.1 / 24 | 43.2 / 20.8 |
| CTRL1 to FT2 | non-inverting |  | 145.6 / 219.3 | 221.8 / 341.8 | 7.93 / 50.4 | -6.67 / 41.1 |
| CLK to FT2 | non-inverting | `!CTRL1&CTRL2` | 135 / 131.2 | 211.9 / 210.7 | -35 / 35.1 | -29.1 / 29.1 |
| CLK to FT2 | non-inverting | `CTRL1&!CTRL2` | 136.9 / 143.8 | 213.6 / 235.6 | -35.9 / 35.9 | -29.9 / 29.9 |
| TAP2 to FT2 | non-inverting | `CTRL1&CTRL2` | 146.5 / 134.4 | 230.1 / 214.2 | -12.8 / 12.8 | -10.8 / 10.8 |

A pass-gate output is charged through its input pin rather than from the supply, so the internal energy of such an arc can be negative. The sum of rise and fall is the energy of a cycle.

## Leakage

| corner | mean over states (nW) | least (nW) | state | greatest (nW) | state |
|---|---|---|---|---|---|
| tt | 0.107 | 0.0277 | `CTRL1&!CTRL2&CLK&TAP1&TAP2` | 0.205 | `CTRL1&CTRL2&!CLK&!TAP1&!TAP2` |
| ss | 0.11 | 0.0217 | `CTRL1&CTRL2&CLK&TAP1&TAP2` | 0.184 | `CTRL1&CTRL2&!CLK&!TAP1&!TAP2` |

## Specification

| row | figure | limit | tt | ss | status |
|---|---|---|---|---|---|
| skew_tclkmux2_1 | rise against fall delay at the middle slew and load, as a share of the smaller | at most 15 % | 8.98 | 10.4 | met |

## Area

| cell | width (um) | height (um) | area (um2) | ratio |
|---|---|---|---|---|
| windo_tclkmux2_1 | 22.54 | 2.72 | 61.31 | 1.00 |
| sky130_fd_sc_hd__mux2_1 | 4.14 | 2.72 | 11.26 | 5.44 |

## Devices

40 devices: 14 nfet_01v8, 26 pfet_01v8_hvt.
