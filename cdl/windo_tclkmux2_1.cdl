* windo_tclkmux2_1 footer clock multiplexer, transmission-gate trees
* drain and source areas assume 0.27 um diffusion ends and are replaced by extraction
* pfets wider than 1.0 um and nfets wider than 0.73 um are split into fingers to fit the row
* each complement control comes from its own inverter beside the gates it drives:
*   ctrl1_n_a (XCTRL1P_A, XCTRL1N_A1-2) drives XDLYP1-3 and XTAP1P1-2
*   ctrl1_n_b (XCTRL1P_B, XCTRL1N_B) drives XMID21P1-2 and XMID20N
*   ctrl2_n_a (XCTRL2P_A, XCTRL2N_A) drives XTAP2P1-2, XCLKTESTN and XCLKRUNP1-2
*   ctrl2_n_b (XCTRL2P_B, XCTRL2N_B) drives XCLK1P1-2 and XMID1N

.SUBCKT windo_tclkmux2_1 CTRL1 CTRL2 CLK TAP1 TAP2 VGND VNB VPB VPWR DLY FT1 FT2
*.PININFO CTRL1:I CTRL2:I CLK:I TAP1:I TAP2:I VGND:I VNB:I VPB:I VPWR:I DLY:O FT1:O FT2:O
XCTRL1P_A ctrl1_n_a CTRL1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XCTRL1N_A1 ctrl1_n_a CTRL1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XCTRL1N_A2 ctrl1_n_a CTRL1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XCTRL1P_B ctrl1_n_b CTRL1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XCTRL1N_B ctrl1_n_b CTRL1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XCTRL2P_A ctrl2_n_a CTRL2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XCTRL2N_A ctrl2_n_a CTRL2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XCTRL2P_B ctrl2_n_b CTRL2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XCTRL2N_B ctrl2_n_b CTRL2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

XDLYN DLY CTRL1 CLK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XDLYP1 DLY ctrl1_n_a CLK VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
XDLYP2 DLY ctrl1_n_a CLK VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
XDLYP3 DLY ctrl1_n_a CLK VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
XDLYPULLUP DLY CTRL1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

XTAP1N ft1_m CTRL1 TAP1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XTAP1P1 ft1_m ctrl1_n_a TAP1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1701 as=0.1701 pd=1.8 ps=1.8
XTAP1P2 ft1_m ctrl1_n_a TAP1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1701 as=0.1701 pd=1.8 ps=1.8
XFT1PULLUP ft1_m CTRL1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XCLK1N FT1 CTRL2 CLK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XCLK1P1 FT1 ctrl2_n_b CLK VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1701 as=0.1701 pd=1.8 ps=1.8
XCLK1P2 FT1 ctrl2_n_b CLK VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1701 as=0.1701 pd=1.8 ps=1.8
XMID1N FT1 ctrl2_n_b ft1_m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XMID1P1 FT1 CTRL2 ft1_m VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1701 as=0.1701 pd=1.8 ps=1.8
XMID1P2 FT1 CTRL2 ft1_m VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1701 as=0.1701 pd=1.8 ps=1.8

XTAP2N ft2_m1 CTRL2 TAP2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XTAP2P1 ft2_m1 ctrl2_n_a TAP2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1701 as=0.1701 pd=1.8 ps=1.8
XTAP2P2 ft2_m1 ctrl2_n_a TAP2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1701 as=0.1701 pd=1.8 ps=1.8
XCLKTESTN ft2_m1 ctrl2_n_a CLK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XCLKTESTP1 ft2_m1 CTRL2 CLK VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1701 as=0.1701 pd=1.8 ps=1.8
XCLKTESTP2 ft2_m1 CTRL2 CLK VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1701 as=0.1701 pd=1.8 ps=1.8
XCLKRUNN ft2_m0 CTRL2 CLK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XCLKRUNP1 ft2_m0 ctrl2_n_a CLK VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1701 as=0.1701 pd=1.8 ps=1.8
XCLKRUNP2 ft2_m0 ctrl2_n_a CLK VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1701 as=0.1701 pd=1.8 ps=1.8
XFT2PULLUP ft2_m0 CTRL2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XMID21N FT2 CTRL1 ft2_m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XMID21P1 FT2 ctrl1_n_b ft2_m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1701 as=0.1701 pd=1.8 ps=1.8
XMID21P2 FT2 ctrl1_n_b ft2_m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1701 as=0.1701 pd=1.8 ps=1.8
XMID20N FT2 ctrl1_n_b ft2_m0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XMID20P1 FT2 CTRL1 ft2_m0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1701 as=0.1701 pd=1.8 ps=1.8
XMID20P2 FT2 CTRL1 ft2_m0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1701 as=0.1701 pd=1.8 ps=1.8
.ENDS
