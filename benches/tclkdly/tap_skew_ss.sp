windo_tclkdly_1 tap delays and rise-fall skew, ss corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.6
.temp 100
.include benches/tclkdly/tap_skew.cir
.end
