pfet_01v8_hvt keeper current against channel length, ss corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.6
.temp 100
.include benches/sizing/keeper_current.cir
.end
