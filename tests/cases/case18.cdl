* case18, a router case written by tests/write_cases.py --seed 130 --count 20

.SUBCKT case18 I0 I2 I3 VGND VNB VPB VPWR y4 y6
XG0N0 y0 I3 m0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG0N1 m0 I0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG0P0 y0 I3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG0P1 y0 I0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG1N0 y1 I2 m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG1N1 m1 y0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG1P0 y1 I2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG1P1 y1 y0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG2N0 y2 y0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG2P0 y2 y0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG3N0 y3 I2 m3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG3N1 m3 y2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG3P0 y3 I2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG3P1 y3 y2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG4N0 y4 y3 m4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG4N1 m4 I3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG4P0 y4 y3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG4P1 y4 I3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG5N0 y5 y1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG5P0 y5 y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG6N0 y6 I0 m6 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG6N1 m6 y5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG6P0 y6 I0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG6P1 y6 y5 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
