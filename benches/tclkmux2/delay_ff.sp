windo_tclkmux2_1 arc delays and rise-fall skew, ff corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.95
.temp -40
.include benches/tclkmux2/delay.cir
.end
