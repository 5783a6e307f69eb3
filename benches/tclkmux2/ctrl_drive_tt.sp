windo_tclkmux2_1 arc delays with CTRL1 and CTRL2 from kit buffers, tt corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include benches/tclkmux2/ctrl_drive.cir
.end
