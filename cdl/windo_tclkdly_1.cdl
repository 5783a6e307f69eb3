* windo_tclkdly_1 test-clock delay line with two inverting taps

.SUBCKT windo_tclkdly_1 A VGND VNB VPB VPWR Y1 Y2
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y1:O Y2:O
* each stage is an nfet pair in series under one pfet, and s<k> is the pair's midpoint at position k
XP1 Y1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XNA1 Y1 A s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB1 s1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 n1 Y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15
XNA2 n1 Y1 s2 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNB2 s2 Y1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XP3 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XNA3 n2 n1 s3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB3 s3 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XNA4 n3 n2 s4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB4 s4 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 Y2 n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XNA5 Y2 n3 s5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB5 s5 n3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* spares, inputs held low
XP6 spare1 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XNA6 spare1 VGND s6 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB6 s6 VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 spare2 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XNA7 spare2 VGND s7 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB7 s7 VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
