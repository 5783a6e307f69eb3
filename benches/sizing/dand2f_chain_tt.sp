windo_dand2f_1 three-stage chain, footers of stages 2 and 3 held on, tt corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include benches/sizing/dand2f_chain.cir
.end
