* windo_dmux2f_1 footed domino 2:1 multiplexer with a dual-rail select
* drain and source areas assume 0.27 um diffusion ends and are replaced by extraction

.SUBCKT windo_dmux2f_1 A0 A1 S SN CLK FCLK VGND VNB VPB VPWR X
*.PININFO A0:I A1:I S:I SN:I CLK:I FCLK:I VGND:I VNB:I VPB:I VPWR:I X:O
XPRECHARGE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15 ad=0.2619 as=0.2619 pd=2.48 ps=2.48
XA1 dyn A1 s1 VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1836 as=0.1836 pd=1.9 ps=1.9
XS s1 S foot VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1836 as=0.1836 pd=1.9 ps=1.9
XA0 dyn A0 s2 VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1836 as=0.1836 pd=1.9 ps=1.9
XSN s2 SN foot VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1836 as=0.1836 pd=1.9 ps=1.9
XFOOTER foot FCLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1836 as=0.1836 pd=1.9 ps=1.9
XOUTP X dyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15 ad=0.2619 as=0.2619 pd=2.48 ps=2.48
XOUTN X dyn VGND VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1836 as=0.1836 pd=1.9 ps=1.9
* reason XFEEDBACKP: feedback inverter that drives the keeper's gate, so that X carries no keeper gate and the keeper slows evaluation by less than 10%
* reason XFEEDBACKN: feedback inverter that drives the keeper's gate
* reason XFOOTER_F2: second footer finger, which speeds the evaluate arc from CLK
XFOOTER_F2 foot FCLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1836 as=0.1836 pd=1.9 ps=1.9
XFEEDBACKP fb dyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XFEEDBACKN fb dyn VGND VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1836 as=0.1836 pd=1.9 ps=1.9
XKEEPER dyn fb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ENDS
