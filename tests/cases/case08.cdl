* case08, a router case written by tests/write_cases.py --seed 130 --count 20

.SUBCKT case08 I0 I1 VGND VNB VPB VPWR y0 y1 y2
XG0N0 y0 I0 m0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG0N1 m0 I1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG0P0 y0 I0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG0P1 y0 I1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG1N0 y1 I1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG1P0 y1 I1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG2N0 y2 I0 m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG2N1 m2 I1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG2P0 y2 I0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG2P1 y2 I1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
