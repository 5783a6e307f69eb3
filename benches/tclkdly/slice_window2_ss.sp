windo_slice4 stand-in, mode 11, evaluation window of tap 2, ss corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.6
.param ctrl1=1 ctrl2=1
.temp 100
.include benches/tclkdly/slice_window2.cir
.end
