* windo_cdlao22_1 compound domino AND-OR 2-2
* drain and source areas assume 0.27 um diffusion ends and are replaced by extraction

.SUBCKT windo_cdlao22_1 A B C D CLK FCLK VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I D:I CLK:I FCLK:I VGND:I VNB:I VPB:I VPWR:I X:O
XPRECHARGE1 dyn1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XA dyn1 A s1a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XB s1a B s1b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XFOOTER1 s1b FCLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XFEEDBACKP1 fb1 dyn1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XFEEDBACKN1 fb1 dyn1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XKEEPER1 dyn1 fb1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XPRECHARGE2 dyn2 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
XC dyn2 C s2a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XD s2a D s2b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XFOOTER2 s2b FCLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XFEEDBACKP2 fb2 dyn2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XFEEDBACKN2 fb2 dyn2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XKEEPER2 dyn2 fb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XNANDP1 X dyn1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15 ad=0.2619 as=0.2619 pd=2.48 ps=2.48
XNANDP2 X dyn2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15 ad=0.2619 as=0.2619 pd=2.48 ps=2.48
XNANDN1 X dyn1 nx VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
XNANDN2 nx dyn2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
.ENDS
