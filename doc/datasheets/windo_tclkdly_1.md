<!-- written by make datasheets (python3 -m char.datasheet) from make lib and signoff run signoff/windo.toml of 94621e5 -->
# windo_tclkdly_1

Test-clock delay line with two inverting taps. Figures are from make lib and signoff run signoff/windo.toml of 94621e5, at tt (1.80 V, 25 C) and ss (1.60 V, 100 C).

![layout of windo_tclkdly_1](windo_tclkdly_1.svg)

Layout layers: N-well dashed, diffusion green, tap teal, poly red, licon black, li1 blue, mcon dark purple, met1 light purple.

## Function

| output | function |
|---|---|
| Y1 | `!A` |
| Y2 | `!A` |

## Pins

| pin | direction | capacitance tt (fF) | capacitance ss (fF) |
|---|---|---|---|
| A | input | 2.53 | 2.46 |
| Y1 | output |  |  |
| Y2 | output |  |  |

Port order: `A VGND VNB VPB VPWR Y1 Y2`.

## Timing and energy

At an input slew of 122 ps and a load of 5.48 fF. Energy is the internal energy of the arc, without the load's own.

A static arc gives the output's rise / fall.

| arc | kind | when | delay tt (ps) | delay ss (ps) | energy tt (fJ) | energy ss (fJ) |
|---|---|---|---|---|---|---|
| A to Y1 | inverting |  | 162.2 / 147.2 | 210.5 / 230.7 | 37.2 / 31.6 | 29.7 / 25.1 |
| A to Y2 | inverting |  | 504.2 / 499.8 | 768.1 / 838 | 37.2 / 31.6 | 29.7 / 25.1 |

## Leakage

| corner | mean over states (nW) | least (nW) | state | greatest (nW) | state |
|---|---|---|---|---|---|
| tt | 0.0323 | 0.0308 | `A` | 0.0338 | `!A` |
| ss | 0.0375 | 0.0369 | `A` | 0.038 | `!A` |

## Specification

| row | figure | limit | tt | ss | status |
|---|---|---|---|---|---|
| skew_tclkdly_1 | rise against fall delay at the middle slew and load, as a share of the smaller | at most 15 % | 10.2 | 9.57 | met |

## Area

| cell | width (um) | height (um) | area (um2) | ratio |
|---|---|---|---|---|
| windo_tclkdly_1 | 14.72 | 2.72 | 40.04 | 1.00 |
| sky130_fd_sc_hd__clkdlybuf4s50_1 | 3.68 | 2.72 | 10.01 | 4.00 |

## Devices

21 devices: 14 nfet_01v8, 7 pfet_01v8_hvt.
