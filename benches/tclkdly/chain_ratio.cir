.include benches/stimulus.cir

.SUBCKT min A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

.SUBCKT min_p42 A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

.SUBCKT svt A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

.SUBCKT st2 A VGND VNB VPB VPWR Y
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN1 Y A s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 s1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

.SUBCKT st2_p42 A VGND VNB VPB VPWR Y
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 Y A s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 s1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

.SUBCKT st2_p64 A VGND VNB VPB VPWR Y
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XN1 Y A s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 s1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

.SUBCKT st2_p130 A VGND VNB VPB VPWR Y
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XN1 Y A s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 s1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

.SUBCKT st2_n65 A VGND VNB VPB VPWR Y
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN1 Y A s1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 s1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS

.SUBCKT st2_svt A VGND VNB VPB VPWR Y
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN1 Y A s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 s1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

.SUBCKT st3n2p A VGND VNB VPB VPWR Y
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN1 Y A s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 s1 A s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 s2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

.SUBCKT st2n3p A VGND VNB VPB VPWR Y
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XP2 p1 A p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XP3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN1 Y A s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 s1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

.SUBCKT st3 A VGND VNB VPB VPWR Y
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XP2 p1 A p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XP3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XN1 Y A s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 s1 A s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 s2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

.SUBCKT st3_p42 A VGND VNB VPB VPWR Y
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 p1 A p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 Y A s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 s1 A s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 s2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

.SUBCKT st3_p130 A VGND VNB VPB VPWR Y
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XP2 p1 A p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XP3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XN1 Y A s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 s1 A s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 s2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

.SUBCKT long A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=1
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ENDS

vpwr vpwr 0 {vdd}
vin in 0 pulse(0 {vdd} 1n {ramp} {ramp} 8n 16n)

* ten stages of each type, measured from the output of stage 1 to that of stage 9
xmin_1 in 0 0 vpwr vpwr min_1 min
xmin_2 min_1 0 0 vpwr vpwr min_2 min
xmin_3 min_2 0 0 vpwr vpwr min_3 min
xmin_4 min_3 0 0 vpwr vpwr min_4 min
xmin_5 min_4 0 0 vpwr vpwr min_5 min
xmin_6 min_5 0 0 vpwr vpwr min_6 min
xmin_7 min_6 0 0 vpwr vpwr min_7 min
xmin_8 min_7 0 0 vpwr vpwr min_8 min
xmin_9 min_8 0 0 vpwr vpwr min_9 min
xmin_10 min_9 0 0 vpwr vpwr min_10 min

xmin_p42_1 in 0 0 vpwr vpwr min_p42_1 min_p42
xmin_p42_2 min_p42_1 0 0 vpwr vpwr min_p42_2 min_p42
xmin_p42_3 min_p42_2 0 0 vpwr vpwr min_p42_3 min_p42
xmin_p42_4 min_p42_3 0 0 vpwr vpwr min_p42_4 min_p42
xmin_p42_5 min_p42_4 0 0 vpwr vpwr min_p42_5 min_p42
xmin_p42_6 min_p42_5 0 0 vpwr vpwr min_p42_6 min_p42
xmin_p42_7 min_p42_6 0 0 vpwr vpwr min_p42_7 min_p42
xmin_p42_8 min_p42_7 0 0 vpwr vpwr min_p42_8 min_p42
xmin_p42_9 min_p42_8 0 0 vpwr vpwr min_p42_9 min_p42
xmin_p42_10 min_p42_9 0 0 vpwr vpwr min_p42_10 min_p42

xsvt_1 in 0 0 vpwr vpwr svt_1 svt
xsvt_2 svt_1 0 0 vpwr vpwr svt_2 svt
xsvt_3 svt_2 0 0 vpwr vpwr svt_3 svt
xsvt_4 svt_3 0 0 vpwr vpwr svt_4 svt
xsvt_5 svt_4 0 0 vpwr vpwr svt_5 svt
xsvt_6 svt_5 0 0 vpwr vpwr svt_6 svt
xsvt_7 svt_6 0 0 vpwr vpwr svt_7 svt
xsvt_8 svt_7 0 0 vpwr vpwr svt_8 svt
xsvt_9 svt_8 0 0 vpwr vpwr svt_9 svt
xsvt_10 svt_9 0 0 vpwr vpwr svt_10 svt

xst2_1 in 0 0 vpwr vpwr st2_1 st2
xst2_2 st2_1 0 0 vpwr vpwr st2_2 st2
xst2_3 st2_2 0 0 vpwr vpwr st2_3 st2
xst2_4 st2_3 0 0 vpwr vpwr st2_4 st2
xst2_5 st2_4 0 0 vpwr vpwr st2_5 st2
xst2_6 st2_5 0 0 vpwr vpwr st2_6 st2
xst2_7 st2_6 0 0 vpwr vpwr st2_7 st2
xst2_8 st2_7 0 0 vpwr vpwr st2_8 st2
xst2_9 st2_8 0 0 vpwr vpwr st2_9 st2
xst2_10 st2_9 0 0 vpwr vpwr st2_10 st2

xst2_p42_1 in 0 0 vpwr vpwr st2_p42_1 st2_p42
xst2_p42_2 st2_p42_1 0 0 vpwr vpwr st2_p42_2 st2_p42
xst2_p42_3 st2_p42_2 0 0 vpwr vpwr st2_p42_3 st2_p42
xst2_p42_4 st2_p42_3 0 0 vpwr vpwr st2_p42_4 st2_p42
xst2_p42_5 st2_p42_4 0 0 vpwr vpwr st2_p42_5 st2_p42
xst2_p42_6 st2_p42_5 0 0 vpwr vpwr st2_p42_6 st2_p42
xst2_p42_7 st2_p42_6 0 0 vpwr vpwr st2_p42_7 st2_p42
xst2_p42_8 st2_p42_7 0 0 vpwr vpwr st2_p42_8 st2_p42
xst2_p42_9 st2_p42_8 0 0 vpwr vpwr st2_p42_9 st2_p42
xst2_p42_10 st2_p42_9 0 0 vpwr vpwr st2_p42_10 st2_p42

xst2_p64_1 in 0 0 vpwr vpwr st2_p64_1 st2_p64
xst2_p64_2 st2_p64_1 0 0 vpwr vpwr st2_p64_2 st2_p64
xst2_p64_3 st2_p64_2 0 0 vpwr vpwr st2_p64_3 st2_p64
xst2_p64_4 st2_p64_3 0 0 vpwr vpwr st2_p64_4 st2_p64
xst2_p64_5 st2_p64_4 0 0 vpwr vpwr st2_p64_5 st2_p64
xst2_p64_6 st2_p64_5 0 0 vpwr vpwr st2_p64_6 st2_p64
xst2_p64_7 st2_p64_6 0 0 vpwr vpwr st2_p64_7 st2_p64
xst2_p64_8 st2_p64_7 0 0 vpwr vpwr st2_p64_8 st2_p64
xst2_p64_9 st2_p64_8 0 0 vpwr vpwr st2_p64_9 st2_p64
xst2_p64_10 st2_p64_9 0 0 vpwr vpwr st2_p64_10 st2_p64

xst2_p130_1 in 0 0 vpwr vpwr st2_p130_1 st2_p130
xst2_p130_2 st2_p130_1 0 0 vpwr vpwr st2_p130_2 st2_p130
xst2_p130_3 st2_p130_2 0 0 vpwr vpwr st2_p130_3 st2_p130
xst2_p130_4 st2_p130_3 0 0 vpwr vpwr st2_p130_4 st2_p130
xst2_p130_5 st2_p130_4 0 0 vpwr vpwr st2_p130_5 st2_p130
xst2_p130_6 st2_p130_5 0 0 vpwr vpwr st2_p130_6 st2_p130
xst2_p130_7 st2_p130_6 0 0 vpwr vpwr st2_p130_7 st2_p130
xst2_p130_8 st2_p130_7 0 0 vpwr vpwr st2_p130_8 st2_p130
xst2_p130_9 st2_p130_8 0 0 vpwr vpwr st2_p130_9 st2_p130
xst2_p130_10 st2_p130_9 0 0 vpwr vpwr st2_p130_10 st2_p130

xst2_n65_1 in 0 0 vpwr vpwr st2_n65_1 st2_n65
xst2_n65_2 st2_n65_1 0 0 vpwr vpwr st2_n65_2 st2_n65
xst2_n65_3 st2_n65_2 0 0 vpwr vpwr st2_n65_3 st2_n65
xst2_n65_4 st2_n65_3 0 0 vpwr vpwr st2_n65_4 st2_n65
xst2_n65_5 st2_n65_4 0 0 vpwr vpwr st2_n65_5 st2_n65
xst2_n65_6 st2_n65_5 0 0 vpwr vpwr st2_n65_6 st2_n65
xst2_n65_7 st2_n65_6 0 0 vpwr vpwr st2_n65_7 st2_n65
xst2_n65_8 st2_n65_7 0 0 vpwr vpwr st2_n65_8 st2_n65
xst2_n65_9 st2_n65_8 0 0 vpwr vpwr st2_n65_9 st2_n65
xst2_n65_10 st2_n65_9 0 0 vpwr vpwr st2_n65_10 st2_n65

xst2_svt_1 in 0 0 vpwr vpwr st2_svt_1 st2_svt
xst2_svt_2 st2_svt_1 0 0 vpwr vpwr st2_svt_2 st2_svt
xst2_svt_3 st2_svt_2 0 0 vpwr vpwr st2_svt_3 st2_svt
xst2_svt_4 st2_svt_3 0 0 vpwr vpwr st2_svt_4 st2_svt
xst2_svt_5 st2_svt_4 0 0 vpwr vpwr st2_svt_5 st2_svt
xst2_svt_6 st2_svt_5 0 0 vpwr vpwr st2_svt_6 st2_svt
xst2_svt_7 st2_svt_6 0 0 vpwr vpwr st2_svt_7 st2_svt
xst2_svt_8 st2_svt_7 0 0 vpwr vpwr st2_svt_8 st2_svt
xst2_svt_9 st2_svt_8 0 0 vpwr vpwr st2_svt_9 st2_svt
xst2_svt_10 st2_svt_9 0 0 vpwr vpwr st2_svt_10 st2_svt

xst3n2p_1 in 0 0 vpwr vpwr st3n2p_1 st3n2p
xst3n2p_2 st3n2p_1 0 0 vpwr vpwr st3n2p_2 st3n2p
xst3n2p_3 st3n2p_2 0 0 vpwr vpwr st3n2p_3 st3n2p
xst3n2p_4 st3n2p_3 0 0 vpwr vpwr st3n2p_4 st3n2p
xst3n2p_5 st3n2p_4 0 0 vpwr vpwr st3n2p_5 st3n2p
xst3n2p_6 st3n2p_5 0 0 vpwr vpwr st3n2p_6 st3n2p
xst3n2p_7 st3n2p_6 0 0 vpwr vpwr st3n2p_7 st3n2p
xst3n2p_8 st3n2p_7 0 0 vpwr vpwr st3n2p_8 st3n2p
xst3n2p_9 st3n2p_8 0 0 vpwr vpwr st3n2p_9 st3n2p
xst3n2p_10 st3n2p_9 0 0 vpwr vpwr st3n2p_10 st3n2p

xst2n3p_1 in 0 0 vpwr vpwr st2n3p_1 st2n3p
xst2n3p_2 st2n3p_1 0 0 vpwr vpwr st2n3p_2 st2n3p
xst2n3p_3 st2n3p_2 0 0 vpwr vpwr st2n3p_3 st2n3p
xst2n3p_4 st2n3p_3 0 0 vpwr vpwr st2n3p_4 st2n3p
xst2n3p_5 st2n3p_4 0 0 vpwr vpwr st2n3p_5 st2n3p
xst2n3p_6 st2n3p_5 0 0 vpwr vpwr st2n3p_6 st2n3p
xst2n3p_7 st2n3p_6 0 0 vpwr vpwr st2n3p_7 st2n3p
xst2n3p_8 st2n3p_7 0 0 vpwr vpwr st2n3p_8 st2n3p
xst2n3p_9 st2n3p_8 0 0 vpwr vpwr st2n3p_9 st2n3p
xst2n3p_10 st2n3p_9 0 0 vpwr vpwr st2n3p_10 st2n3p

xst3_1 in 0 0 vpwr vpwr st3_1 st3
xst3_2 st3_1 0 0 vpwr vpwr st3_2 st3
xst3_3 st3_2 0 0 vpwr vpwr st3_3 st3
xst3_4 st3_3 0 0 vpwr vpwr st3_4 st3
xst3_5 st3_4 0 0 vpwr vpwr st3_5 st3
xst3_6 st3_5 0 0 vpwr vpwr st3_6 st3
xst3_7 st3_6 0 0 vpwr vpwr st3_7 st3
xst3_8 st3_7 0 0 vpwr vpwr st3_8 st3
xst3_9 st3_8 0 0 vpwr vpwr st3_9 st3
xst3_10 st3_9 0 0 vpwr vpwr st3_10 st3

xst3_p42_1 in 0 0 vpwr vpwr st3_p42_1 st3_p42
xst3_p42_2 st3_p42_1 0 0 vpwr vpwr st3_p42_2 st3_p42
xst3_p42_3 st3_p42_2 0 0 vpwr vpwr st3_p42_3 st3_p42
xst3_p42_4 st3_p42_3 0 0 vpwr vpwr st3_p42_4 st3_p42
xst3_p42_5 st3_p42_4 0 0 vpwr vpwr st3_p42_5 st3_p42
xst3_p42_6 st3_p42_5 0 0 vpwr vpwr st3_p42_6 st3_p42
xst3_p42_7 st3_p42_6 0 0 vpwr vpwr st3_p42_7 st3_p42
xst3_p42_8 st3_p42_7 0 0 vpwr vpwr st3_p42_8 st3_p42
xst3_p42_9 st3_p42_8 0 0 vpwr vpwr st3_p42_9 st3_p42
xst3_p42_10 st3_p42_9 0 0 vpwr vpwr st3_p42_10 st3_p42

xst3_p130_1 in 0 0 vpwr vpwr st3_p130_1 st3_p130
xst3_p130_2 st3_p130_1 0 0 vpwr vpwr st3_p130_2 st3_p130
xst3_p130_3 st3_p130_2 0 0 vpwr vpwr st3_p130_3 st3_p130
xst3_p130_4 st3_p130_3 0 0 vpwr vpwr st3_p130_4 st3_p130
xst3_p130_5 st3_p130_4 0 0 vpwr vpwr st3_p130_5 st3_p130
xst3_p130_6 st3_p130_5 0 0 vpwr vpwr st3_p130_6 st3_p130
xst3_p130_7 st3_p130_6 0 0 vpwr vpwr st3_p130_7 st3_p130
xst3_p130_8 st3_p130_7 0 0 vpwr vpwr st3_p130_8 st3_p130
xst3_p130_9 st3_p130_8 0 0 vpwr vpwr st3_p130_9 st3_p130
xst3_p130_10 st3_p130_9 0 0 vpwr vpwr st3_p130_10 st3_p130

xlong_1 in 0 0 vpwr vpwr long_1 long
xlong_2 long_1 0 0 vpwr vpwr long_2 long
xlong_3 long_2 0 0 vpwr vpwr long_3 long
xlong_4 long_3 0 0 vpwr vpwr long_4 long
xlong_5 long_4 0 0 vpwr vpwr long_5 long
xlong_6 long_5 0 0 vpwr vpwr long_6 long
xlong_7 long_6 0 0 vpwr vpwr long_7 long
xlong_8 long_7 0 0 vpwr vpwr long_8 long
xlong_9 long_8 0 0 vpwr vpwr long_9 long
xlong_10 long_9 0 0 vpwr vpwr long_10 long

.control
let half = vdd/2
tran 1p 25n
meas tran up_min trig v(min_1) val=$&half fall=1 targ v(min_9) val=$&half fall=1
meas tran down_min trig v(min_1) val=$&half rise=1 targ v(min_9) val=$&half rise=1
let up = up_min*1e12/8
let down = down_min*1e12/8
echo "stage min: per stage, chain input rising $&up ps, chain input falling $&down ps"
meas tran up_min_p42 trig v(min_p42_1) val=$&half fall=1 targ v(min_p42_9) val=$&half fall=1
meas tran down_min_p42 trig v(min_p42_1) val=$&half rise=1 targ v(min_p42_9) val=$&half rise=1
let up = up_min_p42*1e12/8
let down = down_min_p42*1e12/8
echo "stage min_p42: per stage, chain input rising $&up ps, chain input falling $&down ps"
meas tran up_svt trig v(svt_1) val=$&half fall=1 targ v(svt_9) val=$&half fall=1
meas tran down_svt trig v(svt_1) val=$&half rise=1 targ v(svt_9) val=$&half rise=1
let up = up_svt*1e12/8
let down = down_svt*1e12/8
echo "stage svt: per stage, chain input rising $&up ps, chain input falling $&down ps"
meas tran up_st2 trig v(st2_1) val=$&half fall=1 targ v(st2_9) val=$&half fall=1
meas tran down_st2 trig v(st2_1) val=$&half rise=1 targ v(st2_9) val=$&half rise=1
let up = up_st2*1e12/8
let down = down_st2*1e12/8
echo "stage st2: per stage, chain input rising $&up ps, chain input falling $&down ps"
meas tran up_st2_p42 trig v(st2_p42_1) val=$&half fall=1 targ v(st2_p42_9) val=$&half fall=1
meas tran down_st2_p42 trig v(st2_p42_1) val=$&half rise=1 targ v(st2_p42_9) val=$&half rise=1
let up = up_st2_p42*1e12/8
let down = down_st2_p42*1e12/8
echo "stage st2_p42: per stage, chain input rising $&up ps, chain input falling $&down ps"
meas tran up_st2_p64 trig v(st2_p64_1) val=$&half fall=1 targ v(st2_p64_9) val=$&half fall=1
meas tran down_st2_p64 trig v(st2_p64_1) val=$&half rise=1 targ v(st2_p64_9) val=$&half rise=1
let up = up_st2_p64*1e12/8
let down = down_st2_p64*1e12/8
echo "stage st2_p64: per stage, chain input rising $&up ps, chain input falling $&down ps"
meas tran up_st2_p130 trig v(st2_p130_1) val=$&half fall=1 targ v(st2_p130_9) val=$&half fall=1
meas tran down_st2_p130 trig v(st2_p130_1) val=$&half rise=1 targ v(st2_p130_9) val=$&half rise=1
let up = up_st2_p130*1e12/8
let down = down_st2_p130*1e12/8
echo "stage st2_p130: per stage, chain input rising $&up ps, chain input falling $&down ps"
meas tran up_st2_n65 trig v(st2_n65_1) val=$&half fall=1 targ v(st2_n65_9) val=$&half fall=1
meas tran down_st2_n65 trig v(st2_n65_1) val=$&half rise=1 targ v(st2_n65_9) val=$&half rise=1
let up = up_st2_n65*1e12/8
let down = down_st2_n65*1e12/8
echo "stage st2_n65: per stage, chain input rising $&up ps, chain input falling $&down ps"
meas tran up_st2_svt trig v(st2_svt_1) val=$&half fall=1 targ v(st2_svt_9) val=$&half fall=1
meas tran down_st2_svt trig v(st2_svt_1) val=$&half rise=1 targ v(st2_svt_9) val=$&half rise=1
let up = up_st2_svt*1e12/8
let down = down_st2_svt*1e12/8
echo "stage st2_svt: per stage, chain input rising $&up ps, chain input falling $&down ps"
meas tran up_st3n2p trig v(st3n2p_1) val=$&half fall=1 targ v(st3n2p_9) val=$&half fall=1
meas tran down_st3n2p trig v(st3n2p_1) val=$&half rise=1 targ v(st3n2p_9) val=$&half rise=1
let up = up_st3n2p*1e12/8
let down = down_st3n2p*1e12/8
echo "stage st3n2p: per stage, chain input rising $&up ps, chain input falling $&down ps"
meas tran up_st2n3p trig v(st2n3p_1) val=$&half fall=1 targ v(st2n3p_9) val=$&half fall=1
meas tran down_st2n3p trig v(st2n3p_1) val=$&half rise=1 targ v(st2n3p_9) val=$&half rise=1
let up = up_st2n3p*1e12/8
let down = down_st2n3p*1e12/8
echo "stage st2n3p: per stage, chain input rising $&up ps, chain input falling $&down ps"
meas tran up_st3 trig v(st3_1) val=$&half fall=1 targ v(st3_9) val=$&half fall=1
meas tran down_st3 trig v(st3_1) val=$&half rise=1 targ v(st3_9) val=$&half rise=1
let up = up_st3*1e12/8
let down = down_st3*1e12/8
echo "stage st3: per stage, chain input rising $&up ps, chain input falling $&down ps"
meas tran up_st3_p42 trig v(st3_p42_1) val=$&half fall=1 targ v(st3_p42_9) val=$&half fall=1
meas tran down_st3_p42 trig v(st3_p42_1) val=$&half rise=1 targ v(st3_p42_9) val=$&half rise=1
let up = up_st3_p42*1e12/8
let down = down_st3_p42*1e12/8
echo "stage st3_p42: per stage, chain input rising $&up ps, chain input falling $&down ps"
meas tran up_st3_p130 trig v(st3_p130_1) val=$&half fall=1 targ v(st3_p130_9) val=$&half fall=1
meas tran down_st3_p130 trig v(st3_p130_1) val=$&half rise=1 targ v(st3_p130_9) val=$&half rise=1
let up = up_st3_p130*1e12/8
let down = down_st3_p130*1e12/8
echo "stage st3_p130: per stage, chain input rising $&up ps, chain input falling $&down ps"
meas tran up_long trig v(long_1) val=$&half fall=1 targ v(long_9) val=$&half fall=1
meas tran down_long trig v(long_1) val=$&half rise=1 targ v(long_9) val=$&half rise=1
let up = up_long*1e12/8
let down = down_long*1e12/8
echo "stage long: per stage, chain input rising $&up ps, chain input falling $&down ps"
.endc
