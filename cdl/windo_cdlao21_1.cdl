* windo_cdlao21_1 compound domino AND-OR 2-1
* drain and source areas assume 0.27 um diffusion ends and are replaced by extraction

.SUBCKT windo_cdlao21_1 A B C CLK FCLK VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I CLK:I FCLK:I VGND:I VNB:I VPB:I VPWR:I X:O
* node 1, two legs of the A B stack
XPRECHARGE1 dyn1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1701 as=0.1701 pd=1.8 ps=1.8
XPRECHARGE1_F2 dyn1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1701 as=0.1701 pd=1.8 ps=1.8
XA dyn1 A s1a VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XB s1a B s1b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XFOOTER1 s1b FCLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XA_F2 dyn1 A s1c VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XB_F2 s1c B s1d VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XFOOTER1_F2 s1d FCLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XFEEDBACKP1 fb1 dyn1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XFEEDBACKN1 fb1 dyn1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XKEEPER1 dyn1 fb1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* node 2, two legs of the C stack
XPRECHARGE2 dyn2 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.1485 as=0.1485 pd=1.64 ps=1.64
XPRECHARGE2_F2 dyn2 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.1485 as=0.1485 pd=1.64 ps=1.64
XC dyn2 C s2a VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XFOOTER2 s2a FCLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XC_F2 dyn2 C s2b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XFOOTER2_F2 s2b FCLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XFEEDBACKP2 fb2 dyn2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XFEEDBACKN2 fb2 dyn2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XKEEPER2 dyn2 fb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* output stage: a NAND2 under an always-on common pull-up, and an nfet on the inverted clock from X to VGND
* reason XPULLUP: always on, with XPULLUP_F2, under both NAND2 pull-ups, so that with A, B and C high X rises only 12 to 17% sooner than with one stack, which holds the rise-fall row
* reason XPULLUP_F2: second finger of XPULLUP
* reason XCLEAR: pulls X low while CLK is low beside the NAND2 pull-down; its 5 um channel slows precharge from tt to ss as evaluation slows, and keeps X above 0.9 VDD while a stack held on by FCLK fights the precharge devices; it lets go of X only after clkb falls, so with FCLK 50 to 150 ps after CLK, X rises up to 21 ps (tt) and 27 ps (ss) later than the later of the CLK and FCLK arcs
* reason XCLOCKP: inverter on CLK that drives the gate of XCLEAR (clkb)
* reason XCLOCKN: inverter on CLK that drives the gate of XCLEAR (clkb)
XPULLUP pullup VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15 ad=0.216 as=0.216 pd=2.14 ps=2.14
XPULLUP_F2 pullup VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15 ad=0.216 as=0.216 pd=2.14 ps=2.14
XNANDP1 X dyn1 pullup VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15 ad=0.216 as=0.216 pd=2.14 ps=2.14
XNANDP1_F2 X dyn1 pullup VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15 ad=0.216 as=0.216 pd=2.14 ps=2.14
XNANDP2 X dyn2 pullup VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15 ad=0.2565 as=0.2565 pd=2.44 ps=2.44
XNANDP2_F2 X dyn2 pullup VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15 ad=0.2565 as=0.2565 pd=2.44 ps=2.44
XNANDN1 X dyn1 nx VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1701 as=0.1701 pd=1.8 ps=1.8
XNANDN2 nx dyn2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XCLOCKP clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XCLOCKN clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XCLEAR X clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ENDS
