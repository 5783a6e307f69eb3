# windo_tclkmux2_1 sizing

windo_tclkmux2_1 selects the footer clocks of the block. Each output is a tree of transmission gates, each made of an nfet_01v8 and a pfet_01v8_hvt in parallel, and every selected path has at most two gates in series. The true control inputs drive the gates directly, and four static inverters make their complements, each beside the group of gates it drives, so that no complement runs the length of the cell (ctrl1_n_a for DLY and ft1_m, ctrl1_n_b for FT2, ctrl2_n_a for ft2_m0 and ft2_m1, ctrl2_n_b for FT1). Where an output or an inner node must be held at VPWR, a single pfet_01v8_hvt connects it to VPWR. No standard-Vt pfet is used. The netlist is `cdl/windo_tclkmux2_1.cdl`. Its drain and source areas assume 0.27 um diffusion ends, and every figure below comes from schematic ngspice runs without wiring, so all of them must be taken again on extracted layout.

| CTRL1 | CTRL2 | DLY | FT1 | FT2 |
|---|---|---|---|---|
| 0 | 0 | VPWR | VPWR | VPWR |
| 0 | 1 | VPWR | CLK | CLK |
| 1 | 0 | CLK | TAP1 | CLK |
| 1 | 1 | CLK | CLK | TAP2 |

## Structure

| Output or net | Function | Built from |
|---|---|---|
| DLY | CTRL1 ? CLK : VPWR | one gate from CLK, pull-up pfet on CTRL1 low |
| ft1_m | CTRL1 ? TAP1 : VPWR | one gate from TAP1, pull-up pfet on CTRL1 low |
| FT1 | CTRL2 ? CLK : ft1_m | one gate from CLK, one gate from ft1_m |
| ft2_m1 | CTRL2 ? TAP2 : CLK | one gate from TAP2, one gate from CLK |
| ft2_m0 | CTRL2 ? CLK : VPWR | one gate from CLK, pull-up pfet on CTRL2 low |
| FT2 | CTRL1 ? ft2_m1 : ft2_m0 | one gate from ft2_m1, one gate from ft2_m0 |

ft1_m, ft2_m1 and ft2_m0 are the inner nodes of the trees. The digit in ft2_m1 and ft2_m0 is the value of CTRL1 that selects the branch. Every inner node is driven in every mode, so none of them floats. CLK reaches FT1 through the single gate XCLK1 in modes 01 and 11, and TAP1 reaches FT1 through XTAP1 and XMID1. CLK reaches FT2 through two gates in both of its modes, through ft2_m0 in mode 01 and through ft2_m1 in mode 10.

## Sizes

All devices have L = 0.15 um. By reading `gen/src/rules.hpp`, a pfet wider than 1.0 um or an nfet wider than 0.73 um does not fit the row as one finger, so the netlist lists such devices as equal fingers.

| Devices | Type | Connection | Fingers x W (um) |
|---|---|---|---|
| XCTRL1P_A, XCTRL1P_B, XCTRL2P_A, XCTRL2P_B | pfet_01v8_hvt | inverter pull-ups of the four complements | 1 x 0.42 |
| XCTRL1N_A1-2 | nfet_01v8 | inverter pull-down of ctrl1_n_a | 2 x 0.65 |
| XCTRL1N_B, XCTRL2N_A, XCTRL2N_B | nfet_01v8 | inverter pull-downs of ctrl1_n_b, ctrl2_n_a, ctrl2_n_b | 1 x 0.42 |
| XDLYN | nfet_01v8 | CLK to DLY, gate CTRL1 | 1 x 0.42 |
| XDLYP1-3 | pfet_01v8_hvt | CLK to DLY, gate ctrl1_n_a | 3 x 0.84 |
| XTAP1, XCLK1, XMID1, XTAP2, XCLKTEST, XCLKRUN, XMID21, XMID20 (N) | nfet_01v8 | tree gates | 1 x 0.42 |
| XTAP1, XCLK1, XMID1, XTAP2, XCLKTEST, XCLKRUN, XMID21, XMID20 (P1-2) | pfet_01v8_hvt | tree gates | 2 x 0.63 |
| XDLYPULLUP, XFT1PULLUP, XFT2PULLUP | pfet_01v8_hvt | VPWR to DLY, ft1_m, ft2_m0 | 1 x 0.42 |

The pfets of the tree gates are three times as wide as the nfets. During a rising edge the nfet source is the lagging output, so near half of VDD the nfet has little gate drive and the hvt pfet carries most of the current. In a falling edge the roles change over. In the exploration runs described below, pfets twice as wide as the nfets left the rise as the slower edge on every arc.

The DLY gate has a wider pfet (2.52 um) and the inverter of ctrl1_n_a a wider nfet (1.3 um) because of coupling into that complement. When CLK rises, the gate-to-channel capacitance of the pfets on ctrl1_n_a lifts that net and weakens the pfets in the edge in which they matter most. DLY has the smallest load, so this coupling counts for most of its delay. In exploration runs with a parametrised copy of the netlist (not kept in `benches/`), the CLK to DLY skew at tt was 16.8% with 1.0 um inverter devices and a 1.26 um DLY pfet, and 7.3% with a 2.5 um DLY pfet. With the 2.52 um pfet it was 10.6% with one 0.65 um inverter nfet and 6.1% with two.

The single 0.42 um pull-up pfet is enough for the VPWR legs because CTRL1 and CTRL2 are static in use. It only has to restore a node after a mode change and hold it against coupling from the switching inputs. Both were measured (see below).

## Complement inverters

The cell had two shared complement inverters (ctrl1_n and ctrl2_n, each 0.84 um pfet and 2 x 0.65 um nfet) until its pins gained access points and met2 left the cells. With li1 and met1 alone the generator could not route two complements that span the cell, so each group of gates now has its own inverter beside it. Three of them are 0.42 um nfet and 0.42 um pfet. The inverter of ctrl1_n_a keeps two 0.65 um nfets, because with one 0.42 um nfet the CLK to DLY skew was 12.9% at tt and 16.4% at ff through the coupling described above, and 8.3% and 11.8% with one 0.65 um nfet.

truth.cir at tt and ss, and delay.cir and ctrl_drive.cir at tt, were run again on both netlists (the shared inverters of 40d580f and the split ones of aa5ddf4), and delay.cir and ctrl_drive.cir at ss and ff on the split ones alone. The sections below keep the figures of the shared inverters, from the runs that made them.

| Deck, corner | Shared inverters | Split inverters |
|---|---|---|
| truth, tt | 75 checks, 0 failures, lowest high 1.79866 V | 75 checks, 0 failures, lowest high 1.79869 V |
| truth, tt, mode 11 to 00, DLY / FT1 / FT2 (ps) | 206.4 / 597.2 / 600.3 | 206.0 / 592.0 / 596.1 |
| truth, ss | 75 checks, 0 failures, lowest high 1.57394 V | 75 checks, 0 failures, lowest high 1.57437 V |
| truth, ss, mode 11 to 00 (ps) | 305.3 / 937.7 / 934.6 | 304.3 / 933.5 / 931.1 |
| delay, tt, worst skew | 5.58% (TAP2 to FT2, mode 11) | 7.90% (TAP2 to FT2, mode 11) |
| delay, tt, CLK to DLY, mode 10 | 5.5% | 4.7% |
| delay, ss and ff, worst skew | 3.0% and 9.4% | 5.6% and 8.5% |
| ctrl_drive, tt, worst skew | 7.11% (CLK to FT1, mode 11) | 5.83% (CLK to FT1, mode 11) |
| ctrl_drive, ss and ff, worst skew | 8.2% and 15.9% | 8.9% and 14.5% |

TAP2 to FT2 is slower to balance with the 0.42 um nfets on ctrl2_n_a and ctrl1_n_b (6.6% at tt with every inverter at 0.65 um nfet and 0.63 um pfet). Every skew of the split inverters is within 15%, the limit of the skew row. The shared-inverter figures at ss and ff are those of the sections below.

## Test conditions

Every deck in `benches/tclkmux2/` is run from the project root with `python3 benches/corners.py benches/tclkmux2/<deck>.cir <corner>`, which writes the corner deck (models, supply, temperature and one ngspice thread) into `build/benches/tclkmux2/<deck>_<corner>/` and runs ngspice there. The run folder links `pdk` to `$PDK_ROOT/sky130A`, from which the models and the kit's standard cells of `ctrl_drive.cir` are read. The corners are tt (1.8 V, 25 C), ss (1.6 V, 100 C) and ff (1.95 V, -40 C). CLK, TAP1 and TAP2 are straight ramps of 204 ps (122.5 ps from 20% to 80%), set in `benches/stimulus.cir`. CTRL1 and CTRL2 are ideal sources, except in `ctrl_drive.cir`. `delay.cir` and `ctrl_drive.cir` share their sources, loads and measurements (`arcs.cir`, `loads.cir`). `truth.cir` is written with its waveforms by `python3 benches/write_decks.py`. Delays are taken from 50% of the input to 50% of the output.

| Load | Model | Value |
|---|---|---|
| FT1, FT2 | capacitor for the windo_clkbuf_4 input | 6.0 fF at every corner |
| DLY | first two stages of windo_tclkdly_1 (nfet 0.42 um, pfet_01v8_hvt 0.97 um) from the draft netlist | 1.68 fF at tt, 1.63 fF at ss (charge per edge over VDD, `delay.cir`) |

windo_clkbuf_4 is not designed yet, so the 6.0 fF is the plan's figure. The kit's sky130_fd_sc_hd__clkbuf_4 has 2.1 fF on its input in its tt Liberty.

## Truth table

`truth.cir` steps one instance through modes 00, 01, 10, 11 and back to 00, 12 ns each. In every mode CLK, TAP1 and TAP2 go high one at a time and then together, and each of DLY, FT1 and FT2 is sampled in five input states and compared with the table. A high must be above 90% of VDD and a low below 10%.

| | tt | ss | ff |
|---|---|---|---|
| Checks, failures | 75, 0 | 75, 0 | 75, 0 |
| Lowest high sample (V) | 1.799 | 1.574 | 1.950 |
| Highest low sample (uV) | below 1 | below 1 | below 1 |
| Lowest held output while CLK, TAP1 and TAP2 toggle (V) | 1.799 | 1.599 | 1.949 |
| Mode 11 to 00, controls to DLY at 90% of VDD (ps) | 206 | 305 | 160 |
| Mode 11 to 00, controls to FT1 at 90% of VDD (ps) | 597 | 938 | 441 |
| Mode 11 to 00, controls to FT2 at 90% of VDD (ps) | 600 | 935 | 443 |

The lowest high sample at ss is FT1 1.3 ns after the switch to mode 00, while the pull-up leg is still charging it. The held outputs are DLY in modes 00 and 01 and FT1 and FT2 in mode 00.

## Delays and skew

`delay.cir` gives every arc from CLK, TAP1 and TAP2 in each mode that passes it. The skew is the difference between the rise and fall delay as a share of the smaller.

| Arc | Mode | tt rise / fall (ps) | tt skew | ss rise / fall (ps) | ss skew |
|---|---|---|---|---|---|
| CLK to DLY | 10 | 43.7 / 41.5 | 5.5% | 61.9 / 63.4 | 2.4% |
| CLK to DLY | 11 | 43.7 / 41.7 | 4.8% | 61.8 / 63.6 | 3.0% |
| CLK to FT1 | 01 | 69.8 / 67.7 | 3.2% | 99.2 / 97.0 | 2.3% |
| CLK to FT1 | 11 | 69.8 / 67.7 | 3.2% | 99.3 / 97.0 | 2.3% |
| TAP1 to FT1 | 10 | 120.5 / 116.3 | 3.6% | 180.7 / 180.0 | 0.4% |
| CLK to FT2 | 01 | 120.7 / 116.4 | 3.7% | 181.3 / 180.0 | 0.8% |
| CLK to FT2 | 10 | 125.1 / 121.6 | 2.8% | 188.9 / 190.8 | 1.0% |
| TAP2 to FT2 | 11 | 126.0 / 119.4 | 5.6% | 191.1 / 186.6 | 2.4% |
| Worst skew | | | 5.6% | | 3.0% |

At ff (`delay.cir`) the worst skew is 9.4%, on CLK to DLY in mode 10.

CLK reaches FT1 through the same gate in modes 01 and 11, and the two delays differ by less than 0.1 ps at tt and ss. CLK to FT2 is slower in mode 10 than in mode 01 by 4.4 ps (rise) and 5.2 ps (fall) at tt, and by 7.6 ps and 10.9 ps at ss. By reading the netlist, ft2_m1 carries the diffusion of a whole gate (XTAP2) where ft2_m0 has only the 0.42 um pull-up, which accounts for at least part of the difference.

The outputs of the two-gate paths rise more slowly than they fall. From 20% to 80%, TAP1 to FT1 gives 212 ps rising and 140 ps falling at tt, and 260 ps and 208 ps at ss. Near VPWR the nfet is cut off and only the hvt pfet conducts. This slew is what the windo_clkbuf_4 input sees. The DLY slew is 130 ps rising and 128 ps falling at tt.

## On-resistance

`resistance.cir` holds each output 10 mV above its selected input and sweeps the input from 0 V to VDD - 10 mV, so the last point has the output at VDD. The two-gate paths give about twice the single-gate values.

| Path | Mode | tt, input at 0 V / VDD/2 / VDD - 10 mV (kOhm) | ss, input at 0 V / VDD/2 / VDD - 10 mV (kOhm) |
|---|---|---|---|
| CLK to FT1 | 01 and 11 | 2.3 / 37 / 3.4 | 3.9 / 148 / 4.7 |
| CLK to DLY | 10 and 11 | 2.3 / 33 / 1.7 | 3.9 / 99 / 2.3 |
| CLK to FT2, TAP1 to FT1, TAP2 to FT2 | 01 and 10, 10, 11 | 4.6 / 75 / 6.9 | 7.8 / 298 / 9.5 |

The mid-rail figures are small-signal values with both devices near threshold. During an edge the input leads the output by several hundred millivolts, so the gate conducts far better than these figures suggest, and the delays above are the figures that count for timing.

## Control drive

In the block, CTRL1 and CTRL2 come from ports, and their driver also sees the coupling described under Sizes. `ctrl_drive.cir` repeats the delay bench with each control driven by a sky130_fd_sc_hd__buf_1 that has a static input. The worst skew is 7.1% at tt (CLK to FT1, mode 11) and 8.2% at ss (CLK to DLY, mode 10). On CLK to FT1 the fall becomes the slower edge, with 66.3 ps rising and 71.0 ps falling at tt. At ff the worst skew is 15.9% (CLK to FT1, mode 11, 43.4 ps rising and 50.3 ps falling), against 9.4% with ideal controls.

## Open points

The DLY load is taken from the draft windo_tclkdly_1 netlist, and `delay.cir` must be run again if its first stage changes. The FT1 and FT2 load is the plan's 6.0 fF, not a designed buffer. The skew row holds only at the middle slew and load, and with buffer-driven controls the worst skew at ff is 15.9%. In runs of `delay.cir` with the ramp set to the ends of the characterisation grid (not kept as decks), CLK to DLY reached about 20% at 10 ps and ss and at 1.5 ns and tt, so the Liberty tables will show more skew at the ends of the grid than at its middle.
