windo_cdlao22_1 evaluate and precharge delay, tt corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include benches/sizing/cdlao22_delay.cir
.end
