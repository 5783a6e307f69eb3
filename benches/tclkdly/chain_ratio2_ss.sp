further delay stages for the tclkdly chain, ss corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.6
.temp 100
.include benches/tclkdly/chain_ratio2.cir
.end
