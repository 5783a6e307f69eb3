* windo_dand2f_1, extracted by Magic
.subckt windo_dand2f_1 A B CLK FCLK VGND VNB VPB VPWR X
X0 s2 B s1 VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.10075 ps=0.96 w=0.65 l=0.15
X1 VPWR dyn X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.16745 pd=1.44 as=0.291 ps=2.54 w=0.97 l=0.15
X2 VGND dyn X VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X3 s1 A dyn VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.195 ps=1.9 w=0.65 l=0.15
X4 VGND FCLK s2 VNB sky130_fd_pr__nfet_01v8 ad=0.195 pd=1.9 as=0.10075 ps=0.96 w=0.65 l=0.15
X5 dyn X VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1462 pd=1.27 as=0.16745 ps=1.44 w=0.42 l=0.75
X6 VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.24 pd=2.2 as=0.1462 ps=1.27 w=0.8 l=0.15
Cw0 A B 3.512e-17
Cw1 A CLK 5.72e-17
Cw2 A VGND 1.408e-17
Cw3 A VNB 7.288e-17
Cw4 A VPB 1.759e-17
Cw5 A VPWR 3.09e-18
Cw6 A dyn 1.4818e-16
Cw7 B CLK 8.47e-18
Cw8 B FCLK 3.512e-17
Cw9 B VGND 1.335e-17
Cw10 B VNB 6.824e-17
Cw11 B VPB 1.0957e-16
Cw12 B VPWR 3.205e-17
Cw13 B X 2.83e-18
Cw14 B dyn 5.583e-17
Cw15 CLK VGND 6.22e-18
Cw16 CLK VNB 7.679e-17
Cw17 CLK VPB 6.843e-17
Cw18 CLK VPWR 2.371e-17
Cw19 CLK X 9.44e-18
Cw20 CLK dyn 1.0126e-16
Cw21 FCLK VGND 4.126e-17
Cw22 FCLK VNB 9.089e-17
Cw23 FCLK VPB 3.062e-17
Cw24 FCLK VPWR 1.575e-17
Cw25 FCLK dyn 1.738e-17
Cw26 FCLK s2 1.34e-18
Cw27 VGND VNB 5.8248e-16
Cw28 VGND VPB 2.328e-17
Cw29 VGND VPWR 7.141e-17
Cw30 VGND X 9.525e-17
Cw31 VGND dyn 2.269e-16
Cw32 VGND s1 5.37e-18
Cw33 VGND s2 1.136e-17
Cw34 VNB VPB 9.5915e-16
Cw35 VNB VPWR 4.358e-16
Cw36 VNB X 1.7431e-16
Cw37 VNB dyn 2.276e-16
Cw38 VPB VPWR 1.7286e-16
Cw39 VPB X 1.7999e-16
Cw40 VPB dyn 9.042e-17
Cw41 VPWR X 2.0364e-16
Cw42 VPWR dyn 1.2603e-16
Cw43 VPWR s2 1.82e-18
Cw44 X dyn 1.7512e-16
Cw45 dyn s1 1.138e-17
Cw46 dyn s2 4.98e-18
.ends windo_dand2f_1
