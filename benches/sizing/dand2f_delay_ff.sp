windo_dand2f_1 evaluate and precharge delay, ff corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.95
.temp -40
.include benches/sizing/dand2f_delay.cir
.end
