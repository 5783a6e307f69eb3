windo_tclkmux2_1 on-resistance of each selected path, ff corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.95
.temp -40
.include benches/tclkmux2/resistance.cir
.end
