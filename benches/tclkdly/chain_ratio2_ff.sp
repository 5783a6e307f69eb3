further delay stages for the tclkdly chain, ff corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.95
.temp -40
.include benches/tclkdly/chain_ratio2.cir
.end
