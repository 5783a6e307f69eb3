windo_slice4 stand-in, mode 10, evaluation window of tap 1, tt corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param ctrl1=1 ctrl2=0
.temp 25
.include benches/tclkdly/slice_window1.cir
.end
