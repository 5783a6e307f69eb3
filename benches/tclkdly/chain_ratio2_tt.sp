further delay stages for the tclkdly chain, tt corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include benches/tclkdly/chain_ratio2.cir
.end
