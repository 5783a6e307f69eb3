windo_slice4 stand-in, modes 10 and 11, evaluation windows, tt corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param ctrl1=1 ctrl2=0
.temp 25
.include benches/tclkdly/slice_window.cir
.end
