windo_tclkmux2_1 arc delays with CTRL1 and CTRL2 from kit buffers, ss corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.6
.temp 100
.include benches/tclkmux2/ctrl_drive.cir
.end
