windo_slice4 stand-in, mode 11, evaluation window of tap 2, ff corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.95
.param ctrl1=1 ctrl2=1
.temp -40
.include benches/tclkdly/slice_window2.cir
.end
