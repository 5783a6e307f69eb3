* transmission gates of nfet 0.42 and pfet_01v8_hvt 0.84, two in series on each path
.SUBCKT windo_tclkmux2_1 CTRL1 CTRL2 CLK TAP1 TAP2 VGND VNB VPB VPWR DLY FT1 FT2
XCTRL1P ctrl1n CTRL1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XCTRL1N ctrl1n CTRL1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCTRL2P ctrl2n CTRL2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XCTRL2N ctrl2n CTRL2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* delay line input
XDLYCN CLK CTRL1 DLY VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDLYCP CLK ctrl1n DLY VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XDLYVN VPWR ctrl1n DLY VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDLYVP VPWR CTRL1 DLY VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* FT1
XT1TN TAP1 CTRL1 m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1TP TAP1 ctrl1n m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XT1VN VPWR ctrl1n m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1VP VPWR CTRL1 m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XF1CN CLK CTRL2 FT1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF1CP CLK ctrl2n FT1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XF1MN m1 ctrl2n FT1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF1MP m1 CTRL2 FT1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* FT2
XT2TN TAP2 CTRL2 m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2TP TAP2 ctrl2n m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XT2CN CLK ctrl2n m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2CP CLK CTRL2 m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XT3CN CLK CTRL2 m3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT3CP CLK ctrl2n m3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XT3VN VPWR ctrl2n m3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT3VP VPWR CTRL2 m3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XF2AN m2 CTRL1 FT2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF2AP m2 ctrl1n FT2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XF2BN m3 ctrl1n FT2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF2BP m3 CTRL1 FT2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
