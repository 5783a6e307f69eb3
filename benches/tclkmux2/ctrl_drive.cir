.include cdl/windo_tclkmux2_1.cdl
.include benches/tclkmux2/loads.cir
.include pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* controls from kit buf_1 cells with static inputs
xbuf01a 0 0 0 vpwr vpwr ctrl1_01 sky130_fd_sc_hd__buf_1
xbuf01b vpwr 0 0 vpwr vpwr ctrl2_01 sky130_fd_sc_hd__buf_1
x01 ctrl1_01 ctrl2_01 clk tap1 tap2 0 0 vpwr vpwr dly01 ft1_01 ft2_01 windo_tclkmux2_1
xbuf10a vpwr 0 0 vpwr vpwr ctrl1_10 sky130_fd_sc_hd__buf_1
xbuf10b 0 0 0 vpwr vpwr ctrl2_10 sky130_fd_sc_hd__buf_1
x10 ctrl1_10 ctrl2_10 clk tap1 tap2 0 0 vpwr vpwr dly10 ft1_10 ft2_10 windo_tclkmux2_1
xbuf11a vpwr 0 0 vpwr vpwr ctrl1_11 sky130_fd_sc_hd__buf_1
xbuf11b vpwr 0 0 vpwr vpwr ctrl2_11 sky130_fd_sc_hd__buf_1
x11 ctrl1_11 ctrl2_11 clk tap1 tap2 0 0 vpwr vpwr dly11 ft1_11 ft2_11 windo_tclkmux2_1

.include benches/tclkmux2/arcs.cir
