windo_dand2f_1 keeper, charge sharing and precharge margins, ff corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.95
.temp -40
.include benches/sizing/dand2f_margin.cir
.end
