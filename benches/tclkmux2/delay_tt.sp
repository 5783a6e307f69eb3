windo_tclkmux2_1 arc delays and rise-fall skew, tt corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include benches/tclkmux2/delay.cir
.end
