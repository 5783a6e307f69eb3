pfet_01v8_hvt keeper current against channel length, tt corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include benches/sizing/keeper_current.cir
.end
