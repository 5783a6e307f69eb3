* case11, a router case written by tests/write_cases.py --seed 130 --count 20

.SUBCKT case11 I0 I1 I2 VGND VNB VPB VPWR y2 y3
XG0N0 y0 I0 m0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG0N1 m0 I1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG0P0 y0 I0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG0P1 y0 I1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG1N0 y1 y0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG1N1 y1 I2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG1P0 m1 y0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG1P1 y1 I2 m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG2N0 y2 I1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG2N1 y2 y1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG2P0 m2 I1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG2P1 y2 y1 m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG3N0 y3 I2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG3N1 y3 I0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG3P0 m3 I2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XG3P1 y3 I0 m3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
