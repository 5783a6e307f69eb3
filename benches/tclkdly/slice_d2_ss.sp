windo_slice4 stand-in, mode 01, stage-5 evaluate delays, ss corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.6
.param ctrl1=0 ctrl2=1
.temp 100
.include benches/tclkdly/slice_d2.cir
.end
