windo_dand2f_1 three-stage chain, footers of stages 2 and 3 held on, ss corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.6
.temp 100
.include benches/sizing/dand2f_chain.cir
.end
