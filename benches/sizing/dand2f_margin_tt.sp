windo_dand2f_1 keeper, charge sharing and precharge margins, tt corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include benches/sizing/dand2f_margin.cir
.end
