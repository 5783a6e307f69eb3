windo_cdlao22_1 keeper, charge sharing and precharge margins, ff corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.95
.temp -40
.include benches/sizing/cdlao22_margin.cir
.end
