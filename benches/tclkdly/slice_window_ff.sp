windo_slice4 stand-in, modes 10 and 11, evaluation windows, ff corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.95
.param ctrl1=1 ctrl2=0
.temp -40
.include benches/tclkdly/slice_window.cir
.end
