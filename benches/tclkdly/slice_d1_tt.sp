windo_slice4 stand-in, mode 00, stage-3 evaluate delays, tt corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param ctrl1=0 ctrl2=0
.temp 25
.include benches/tclkdly/slice_d1.cir
.end
