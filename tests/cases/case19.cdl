* case19, a router case written by tests/write_cases.py --seed 130 --count 20

.SUBCKT case19 I1 I2 I3 VGND VNB VPB VPWR y0 y2 y3 y6
XG0N0 y0 I1 m0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG0N1 m0 I3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG0P0 y0 I1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG0P1 y0 I3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG1N0 y1 I2 m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG1N1 m1 I3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG1P0 y1 I2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG1P1 y1 I3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG2N0 y2 y1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG2P0 y2 y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG3N0 y3 I2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG3P0 y3 I2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG4N0 y4 I2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG4P0 y4 I2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG5N0 y5 I1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG5P0 y5 I1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG6N0 y6 y4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG6N1 y6 y5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG6P0 m6 y4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG6P1 y6 y5 m6 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
