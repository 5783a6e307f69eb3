windo_slice4 stand-in, mode 00, stage-3 evaluate delays, ff corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.95
.param ctrl1=0 ctrl2=0
.temp -40
.include benches/tclkdly/slice_d1.cir
.end
