* first two stages of windo_tclkdly_1 as the DLY load
.subckt line_input A VPWR
xp1 n1 A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15 ad=0.2619 as=0.2619 pd=2.48 ps=2.48
xn1 n1 A 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xp2 n2 n1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15 ad=0.2619 as=0.2619 pd=2.48 ps=2.48
xn2 n2 n1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends

* input of windo_clkbuf_4
.param cbuf=6f
