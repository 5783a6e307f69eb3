windo_tclkmux2_1 arc delays and rise-fall skew, ss corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.6
.temp 100
.include benches/tclkmux2/delay.cir
.end
