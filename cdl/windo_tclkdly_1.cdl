* windo_tclkdly_1 inverter delay line with two taps

.SUBCKT windo_tclkdly_1 A VGND VNB VPB VPWR Y1 Y2
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y1:O Y2:O
XP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN3 n3 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 n4 n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN4 n4 n3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 n5 n4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN5 n5 n4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 n6 n5 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN6 n6 n5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 n7 n6 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN7 n7 n6 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP8 n8 n7 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN8 n8 n7 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP9 Y1 n8 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN9 Y1 n8 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP10 n10 Y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN10 n10 Y1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP11 n11 n10 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN11 n11 n10 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP12 n12 n11 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN12 n12 n11 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP13 Y2 n12 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN13 Y2 n12 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP14 spare1 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN14 spare1 VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP15 spare2 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN15 spare2 VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP16 spare3 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN16 spare3 VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

