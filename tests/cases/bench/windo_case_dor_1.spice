* a hand-written two-stack cell on one dynamic node, for the node-finding tests of the cell bench
.subckt windo_case_dor_1 A B CLK FCLK VGND VNB VPB VPWR X
XP dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA dyn A s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB dyn B s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF s1 FCLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFP fb dyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFN fb dyn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK dyn fb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
XOP X dyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XON X dyn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
