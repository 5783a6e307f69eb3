windo_tclkdly_1 tap delays and rise-fall skew, ff corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.95
.temp -40
.include benches/tclkdly/tap_skew.cir
.end
