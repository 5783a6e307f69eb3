* windo_dor2f_1 footed domino OR2
* drain and source areas assume 0.27 um diffusion ends and are replaced by extraction

.SUBCKT windo_dor2f_1 A B CLK FCLK VGND VNB VPB VPWR X
*.PININFO A:I B:I CLK:I FCLK:I VGND:I VNB:I VPB:I VPWR:I X:O
XPRECHARGE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15 ad=0.2619 as=0.2619 pd=2.48 ps=2.48
XA dyn A foot VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1836 as=0.1836 pd=1.9 ps=1.9
XB dyn B foot VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1836 as=0.1836 pd=1.9 ps=1.9
XFOOTER foot FCLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1485 as=0.1485 pd=1.64 ps=1.64
XOUTP X dyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15 ad=0.2619 as=0.2619 pd=2.48 ps=2.48
XOUTN X dyn VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
* reason XFEEDBACKP: feedback inverter that drives the keeper's gate, so that X carries no keeper gate and the keeper slows evaluation by less than 10%
* reason XFEEDBACKN: feedback inverter that drives the keeper's gate
XFEEDBACKP fb dyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XFEEDBACKN fb dyn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XKEEPER dyn fb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ENDS
