windo_cdlao22_1 evaluate and precharge delay, ff corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.95
.temp -40
.include benches/sizing/cdlao22_delay.cir
.end
