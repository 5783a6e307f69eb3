windo_tclkmux2_1 truth table over the four modes, tt corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include benches/tclkmux2/truth.cir
.end
