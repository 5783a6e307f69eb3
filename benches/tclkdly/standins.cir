* stand-ins for the cells not sized yet, sized plainly

.SUBCKT windo_dor2f_1 A B CLK FCLK VGND VNB VPB VPWR X
XPRECHARGE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XA dyn A s1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XB dyn B s1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XFOOTER s1 FCLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XOUTP X dyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XOUTN X dyn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKEEPER dyn X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
.ENDS

.SUBCKT windo_dmux2f_1 A0 A1 S SN CLK FCLK VGND VNB VPB VPWR X
XPRECHARGE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XS dyn S m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XA1 m1 A1 s1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XSN dyn SN m0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XA0 m0 A0 s1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XFOOTER s1 FCLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XOUTP X dyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XOUTN X dyn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKEEPER dyn X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
.ENDS

.SUBCKT windo_cdlao21_1 A B C CLK FCLK VGND VNB VPB VPWR X
XPRECHARGE1 dyn1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XA dyn1 A s1a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB s1a B s1b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFOOTER1 s1b FCLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFEEDBACKP1 fb1 dyn1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFEEDBACKN1 fb1 dyn1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKEEPER1 dyn1 fb1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
XPRECHARGE2 dyn2 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XC dyn2 C s2a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFOOTER2 s2a FCLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFEEDBACKP2 fb2 dyn2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFEEDBACKN2 fb2 dyn2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKEEPER2 dyn2 fb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
XNANDP1 X dyn1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XNANDP2 X dyn2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XNANDN1 X dyn1 nx VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNANDN2 nx dyn2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ENDS

* drive 2: windo_cdlao22_1 with the output NAND2 doubled
.SUBCKT windo_cdlao22_2 A B C D CLK FCLK VGND VNB VPB VPWR X
XPRECHARGE1 dyn1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XA dyn1 A s1a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB s1a B s1b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFOOTER1 s1b FCLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFEEDBACKP1 fb1 dyn1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFEEDBACKN1 fb1 dyn1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKEEPER1 dyn1 fb1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
XPRECHARGE2 dyn2 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XC dyn2 C s2a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD s2a D s2b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFOOTER2 s2b FCLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFEEDBACKP2 fb2 dyn2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFEEDBACKN2 fb2 dyn2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKEEPER2 dyn2 fb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
XNANDP1 X dyn1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.94 l=0.15
XNANDP2 X dyn2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.94 l=0.15
XNANDN1 X dyn1 nx VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XNANDN2 nx dyn2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ENDS

.SUBCKT windo_clkbuf_4 A VGND VNB VPB VPWR X
XINP mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XINN mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOUTP X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3.88 l=0.15
XOUTN X mid VGND VNB sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
.ENDS
