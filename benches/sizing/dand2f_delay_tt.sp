windo_dand2f_1 evaluate and precharge delay, tt corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include benches/sizing/dand2f_delay.cir
.end
