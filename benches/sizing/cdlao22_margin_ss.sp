windo_cdlao22_1 keeper, charge sharing and precharge margins, ss corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.6
.temp 100
.include benches/sizing/cdlao22_margin.cir
.end
