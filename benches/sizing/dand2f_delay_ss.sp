windo_dand2f_1 evaluate and precharge delay, ss corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.6
.temp 100
.include benches/sizing/dand2f_delay.cir
.end
