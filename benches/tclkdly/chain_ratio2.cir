.include benches/stimulus.cir

.SUBCKT st2_p165 A VGND VNB VPB VPWR Y
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.65 l=0.15
XP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.65 l=0.15
XN1 Y A s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 s1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

.SUBCKT st2_p200 A VGND VNB VPB VPWR Y
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XN1 Y A s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 s1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

.SUBCKT st2_n50 A VGND VNB VPB VPWR Y
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN1 Y A s1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XN2 s1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ENDS

.SUBCKT st3n2p_p130 A VGND VNB VPB VPWR Y
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XN1 Y A s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 s1 A s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 s2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

.SUBCKT st3n1p A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN1 Y A s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 s1 A s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 s2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

.SUBCKT st2n1p A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN1 Y A s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 s1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

vpwr vpwr 0 {vdd}
vin in 0 pulse(0 {vdd} 1n {ramp} {ramp} 8n 16n)

* ten stages of each type, measured from the output of stage 1 to that of stage 9
xst2_p165_1 in 0 0 vpwr vpwr st2_p165_1 st2_p165
xst2_p165_2 st2_p165_1 0 0 vpwr vpwr st2_p165_2 st2_p165
xst2_p165_3 st2_p165_2 0 0 vpwr vpwr st2_p165_3 st2_p165
xst2_p165_4 st2_p165_3 0 0 vpwr vpwr st2_p165_4 st2_p165
xst2_p165_5 st2_p165_4 0 0 vpwr vpwr st2_p165_5 st2_p165
xst2_p165_6 st2_p165_5 0 0 vpwr vpwr st2_p165_6 st2_p165
xst2_p165_7 st2_p165_6 0 0 vpwr vpwr st2_p165_7 st2_p165
xst2_p165_8 st2_p165_7 0 0 vpwr vpwr st2_p165_8 st2_p165
xst2_p165_9 st2_p165_8 0 0 vpwr vpwr st2_p165_9 st2_p165
xst2_p165_10 st2_p165_9 0 0 vpwr vpwr st2_p165_10 st2_p165

xst2_p200_1 in 0 0 vpwr vpwr st2_p200_1 st2_p200
xst2_p200_2 st2_p200_1 0 0 vpwr vpwr st2_p200_2 st2_p200
xst2_p200_3 st2_p200_2 0 0 vpwr vpwr st2_p200_3 st2_p200
xst2_p200_4 st2_p200_3 0 0 vpwr vpwr st2_p200_4 st2_p200
xst2_p200_5 st2_p200_4 0 0 vpwr vpwr st2_p200_5 st2_p200
xst2_p200_6 st2_p200_5 0 0 vpwr vpwr st2_p200_6 st2_p200
xst2_p200_7 st2_p200_6 0 0 vpwr vpwr st2_p200_7 st2_p200
xst2_p200_8 st2_p200_7 0 0 vpwr vpwr st2_p200_8 st2_p200
xst2_p200_9 st2_p200_8 0 0 vpwr vpwr st2_p200_9 st2_p200
xst2_p200_10 st2_p200_9 0 0 vpwr vpwr st2_p200_10 st2_p200

xst2_n50_1 in 0 0 vpwr vpwr st2_n50_1 st2_n50
xst2_n50_2 st2_n50_1 0 0 vpwr vpwr st2_n50_2 st2_n50
xst2_n50_3 st2_n50_2 0 0 vpwr vpwr st2_n50_3 st2_n50
xst2_n50_4 st2_n50_3 0 0 vpwr vpwr st2_n50_4 st2_n50
xst2_n50_5 st2_n50_4 0 0 vpwr vpwr st2_n50_5 st2_n50
xst2_n50_6 st2_n50_5 0 0 vpwr vpwr st2_n50_6 st2_n50
xst2_n50_7 st2_n50_6 0 0 vpwr vpwr st2_n50_7 st2_n50
xst2_n50_8 st2_n50_7 0 0 vpwr vpwr st2_n50_8 st2_n50
xst2_n50_9 st2_n50_8 0 0 vpwr vpwr st2_n50_9 st2_n50
xst2_n50_10 st2_n50_9 0 0 vpwr vpwr st2_n50_10 st2_n50

xst3n2p_p130_1 in 0 0 vpwr vpwr st3n2p_p130_1 st3n2p_p130
xst3n2p_p130_2 st3n2p_p130_1 0 0 vpwr vpwr st3n2p_p130_2 st3n2p_p130
xst3n2p_p130_3 st3n2p_p130_2 0 0 vpwr vpwr st3n2p_p130_3 st3n2p_p130
xst3n2p_p130_4 st3n2p_p130_3 0 0 vpwr vpwr st3n2p_p130_4 st3n2p_p130
xst3n2p_p130_5 st3n2p_p130_4 0 0 vpwr vpwr st3n2p_p130_5 st3n2p_p130
xst3n2p_p130_6 st3n2p_p130_5 0 0 vpwr vpwr st3n2p_p130_6 st3n2p_p130
xst3n2p_p130_7 st3n2p_p130_6 0 0 vpwr vpwr st3n2p_p130_7 st3n2p_p130
xst3n2p_p130_8 st3n2p_p130_7 0 0 vpwr vpwr st3n2p_p130_8 st3n2p_p130
xst3n2p_p130_9 st3n2p_p130_8 0 0 vpwr vpwr st3n2p_p130_9 st3n2p_p130
xst3n2p_p130_10 st3n2p_p130_9 0 0 vpwr vpwr st3n2p_p130_10 st3n2p_p130

xst3n1p_1 in 0 0 vpwr vpwr st3n1p_1 st3n1p
xst3n1p_2 st3n1p_1 0 0 vpwr vpwr st3n1p_2 st3n1p
xst3n1p_3 st3n1p_2 0 0 vpwr vpwr st3n1p_3 st3n1p
xst3n1p_4 st3n1p_3 0 0 vpwr vpwr st3n1p_4 st3n1p
xst3n1p_5 st3n1p_4 0 0 vpwr vpwr st3n1p_5 st3n1p
xst3n1p_6 st3n1p_5 0 0 vpwr vpwr st3n1p_6 st3n1p
xst3n1p_7 st3n1p_6 0 0 vpwr vpwr st3n1p_7 st3n1p
xst3n1p_8 st3n1p_7 0 0 vpwr vpwr st3n1p_8 st3n1p
xst3n1p_9 st3n1p_8 0 0 vpwr vpwr st3n1p_9 st3n1p
xst3n1p_10 st3n1p_9 0 0 vpwr vpwr st3n1p_10 st3n1p

xst2n1p_1 in 0 0 vpwr vpwr st2n1p_1 st2n1p
xst2n1p_2 st2n1p_1 0 0 vpwr vpwr st2n1p_2 st2n1p
xst2n1p_3 st2n1p_2 0 0 vpwr vpwr st2n1p_3 st2n1p
xst2n1p_4 st2n1p_3 0 0 vpwr vpwr st2n1p_4 st2n1p
xst2n1p_5 st2n1p_4 0 0 vpwr vpwr st2n1p_5 st2n1p
xst2n1p_6 st2n1p_5 0 0 vpwr vpwr st2n1p_6 st2n1p
xst2n1p_7 st2n1p_6 0 0 vpwr vpwr st2n1p_7 st2n1p
xst2n1p_8 st2n1p_7 0 0 vpwr vpwr st2n1p_8 st2n1p
xst2n1p_9 st2n1p_8 0 0 vpwr vpwr st2n1p_9 st2n1p
xst2n1p_10 st2n1p_9 0 0 vpwr vpwr st2n1p_10 st2n1p

.control
let half = vdd/2
tran 1p 25n
meas tran up_st2_p165 trig v(st2_p165_1) val=$&half fall=1 targ v(st2_p165_9) val=$&half fall=1
meas tran down_st2_p165 trig v(st2_p165_1) val=$&half rise=1 targ v(st2_p165_9) val=$&half rise=1
let up = up_st2_p165*1e12/8
let down = down_st2_p165*1e12/8
echo "stage st2_p165: per stage, chain input rising $&up ps, chain input falling $&down ps"
meas tran up_st2_p200 trig v(st2_p200_1) val=$&half fall=1 targ v(st2_p200_9) val=$&half fall=1
meas tran down_st2_p200 trig v(st2_p200_1) val=$&half rise=1 targ v(st2_p200_9) val=$&half rise=1
let up = up_st2_p200*1e12/8
let down = down_st2_p200*1e12/8
echo "stage st2_p200: per stage, chain input rising $&up ps, chain input falling $&down ps"
meas tran up_st2_n50 trig v(st2_n50_1) val=$&half fall=1 targ v(st2_n50_9) val=$&half fall=1
meas tran down_st2_n50 trig v(st2_n50_1) val=$&half rise=1 targ v(st2_n50_9) val=$&half rise=1
let up = up_st2_n50*1e12/8
let down = down_st2_n50*1e12/8
echo "stage st2_n50: per stage, chain input rising $&up ps, chain input falling $&down ps"
meas tran up_st3n2p_p130 trig v(st3n2p_p130_1) val=$&half fall=1 targ v(st3n2p_p130_9) val=$&half fall=1
meas tran down_st3n2p_p130 trig v(st3n2p_p130_1) val=$&half rise=1 targ v(st3n2p_p130_9) val=$&half rise=1
let up = up_st3n2p_p130*1e12/8
let down = down_st3n2p_p130*1e12/8
echo "stage st3n2p_p130: per stage, chain input rising $&up ps, chain input falling $&down ps"
meas tran up_st3n1p trig v(st3n1p_1) val=$&half fall=1 targ v(st3n1p_9) val=$&half fall=1
meas tran down_st3n1p trig v(st3n1p_1) val=$&half rise=1 targ v(st3n1p_9) val=$&half rise=1
let up = up_st3n1p*1e12/8
let down = down_st3n1p*1e12/8
echo "stage st3n1p: per stage, chain input rising $&up ps, chain input falling $&down ps"
meas tran up_st2n1p trig v(st2n1p_1) val=$&half fall=1 targ v(st2n1p_9) val=$&half fall=1
meas tran down_st2n1p trig v(st2n1p_1) val=$&half rise=1 targ v(st2n1p_9) val=$&half rise=1
let up = up_st2n1p*1e12/8
let down = down_st2n1p*1e12/8
echo "stage st2n1p: per stage, chain input rising $&up ps, chain input falling $&down ps"
.endc
