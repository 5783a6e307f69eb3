.include cdl/windo_tclkmux2_1.cdl
.include benches/tclkmux2/loads.cir

* one instance per mode that passes an input
x01 0 vpwr clk tap1 tap2 0 0 vpwr vpwr dly01 ft1_01 ft2_01 windo_tclkmux2_1
x10 vpwr 0 clk tap1 tap2 0 0 vpwr vpwr dly10 ft1_10 ft2_10 windo_tclkmux2_1
x11 vpwr vpwr clk tap1 tap2 0 0 vpwr vpwr dly11 ft1_11 ft2_11 windo_tclkmux2_1

.include benches/tclkmux2/arcs.cir
