windo_tclkmux2_1 truth table over the four modes, ff corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.95
.temp -40
.include benches/tclkmux2/truth.cir
.end
