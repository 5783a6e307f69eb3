.include benches/stimulus.cir
.include cdl/windo_tclkdly_1.cdl
.include benches/tclkdly/standins.cir
.include benches/tclkdly/tclkmux2_standin.cir

vpwr vpwr 0 {vdd}
vhigh high 0 {vdd}
va a 0 pulse(0 {vdd} 1n {ramp} {ramp} 3n 6n)

* taps into the multiplexer, mode 10 for Y1 and mode 11 for Y2
xdly10 a 0 0 vpwr vpwr y1_10 y2_10 windo_tclkdly_1
xmux10 high 0 a y1_10 y2_10 0 0 vpwr vpwr dly10 ft1m10 ft2m10 windo_tclkmux2_1
xbuf10 ft1m10 0 0 vpwr vpwr ft1_10 windo_clkbuf_4
cbuf10 ft1_10 0 20f
xdly11 a 0 0 vpwr vpwr y1_11 y2_11 windo_tclkdly_1
xmux11 high high a y1_11 y2_11 0 0 vpwr vpwr dly11 ft1m11 ft2m11 windo_tclkmux2_1
xbuf11 ft2m11 0 0 vpwr vpwr ft2_11 windo_clkbuf_4
cbuf11 ft2_11 0 20f
ctap10 y1_10 0 2f
ctap11 y2_11 0 2f

* middle load of the characterisation grid
xdlymid a 0 0 vpwr vpwr y1_mid y2_mid windo_tclkdly_1
cmid1 y1_mid 0 5.48f
cmid2 y2_mid 0 5.48f

.control
let half = vdd/2
tran 1p 8n
meas tran fall1 trig v(a) val=$&half rise=1 targ v(y1_10) val=$&half fall=1
meas tran rise1 trig v(a) val=$&half fall=1 targ v(y1_10) val=$&half rise=1
meas tran fall2 trig v(a) val=$&half rise=1 targ v(y2_11) val=$&half fall=1
meas tran rise2 trig v(a) val=$&half fall=1 targ v(y2_11) val=$&half rise=1
meas tran fall1_mid trig v(a) val=$&half rise=1 targ v(y1_mid) val=$&half fall=1
meas tran rise1_mid trig v(a) val=$&half fall=1 targ v(y1_mid) val=$&half rise=1
meas tran fall2_mid trig v(a) val=$&half rise=1 targ v(y2_mid) val=$&half fall=1
meas tran rise2_mid trig v(a) val=$&half fall=1 targ v(y2_mid) val=$&half rise=1
let tap1_skew_ps = (rise1 - fall1)*1e12
let tap2_skew_ps = (rise2 - fall2)*1e12
let r1 = rise1*1e12
let f1 = fall1*1e12
let r2 = rise2*1e12
let f2 = fall2*1e12
echo "into the multiplexer: Y1 rise $&r1 ps fall $&f1 ps tap1_skew_ps $&tap1_skew_ps"
echo "into the multiplexer: Y2 rise $&r2 ps fall $&f2 ps tap2_skew_ps $&tap2_skew_ps"
let r1 = rise1_mid*1e12
let f1 = fall1_mid*1e12
let r2 = rise2_mid*1e12
let f2 = fall2_mid*1e12
let s1 = 200*abs(r1 - f1)/(r1 + f1 - abs(r1 - f1))
let s2 = 200*abs(r2 - f2)/(r2 + f2 - abs(r2 - f2))
echo "5.48 fF: Y1 rise $&r1 ps fall $&f1 ps skew $&s1 %"
echo "5.48 fF: Y2 rise $&r2 ps fall $&f2 ps skew $&s2 %"
.endc
