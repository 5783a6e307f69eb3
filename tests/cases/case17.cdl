* case17, a router case written by tests/write_cases.py --seed 130 --count 20

.SUBCKT case17 I0 I1 I3 VGND VNB VPB VPWR y3 y4 y5
XG0N0 y0 I1 m0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG0N1 m0 I0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG0P0 y0 I1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG0P1 y0 I0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG1N0 y1 I1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG1N1 y1 I3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG1P0 m1 I1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG1P1 y1 I3 m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG2N0 y2 y0 m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG2N1 m2 y1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG2P0 y2 y0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG2P1 y2 y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG3N0 y3 y0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG3P0 y3 y0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG4N0 y4 I0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG4N1 y4 y2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG4P0 m4 I0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG4P1 y4 y2 m4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG5N0 y5 I3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG5P0 y5 I3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
