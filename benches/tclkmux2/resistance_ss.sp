windo_tclkmux2_1 on-resistance of each selected path, ss corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.6
.temp 100
.include benches/tclkmux2/resistance.cir
.end
