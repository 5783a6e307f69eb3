pfet_01v8_hvt keeper current against channel length, ff corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.95
.temp -40
.include benches/sizing/keeper_current.cir
.end
