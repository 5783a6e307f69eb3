windo_slice4 stand-in, modes 10 and 11, evaluation windows through cdl/windo_tclkmux2_1.cdl, ss corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.6
.param ctrl1=1 ctrl2=0
.temp 100
.include benches/tclkdly/slice_window_mux.cir
.end
