.include benches/stimulus.cir
vpwr vpwr 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n {ramp} {ramp} 3n 8n)
vtap1 tap1 0 pulse(0 {vdd} 2n {ramp} {ramp} 3n 8n)
vtap2 tap2 0 pulse(0 {vdd} 3n {ramp} {ramp} 3n 8n)

* loads
xline01 dly01 vpwr line_input
vsense dly10 line10 0
xline10 line10 vpwr line_input
xline11 dly11 vpwr line_input
cft1_01 ft1_01 0 {cbuf}
cft2_01 ft2_01 0 {cbuf}
cft1_10 ft1_10 0 {cbuf}
cft2_10 ft2_10 0 {cbuf}
cft1_11 ft1_11 0 {cbuf}
cft2_11 ft2_11 0 {cbuf}

.control
let half = vdd/2
tran 1p 10n

meas tran rise_clk_ft1_01 trig v(clk) val=$&half rise=1 targ v(ft1_01) val=$&half rise=1
meas tran fall_clk_ft1_01 trig v(clk) val=$&half fall=1 targ v(ft1_01) val=$&half fall=1
meas tran rise_clk_ft2_01 trig v(clk) val=$&half rise=1 targ v(ft2_01) val=$&half rise=1
meas tran fall_clk_ft2_01 trig v(clk) val=$&half fall=1 targ v(ft2_01) val=$&half fall=1
meas tran rise_clk_dly_10 trig v(clk) val=$&half rise=1 targ v(dly10) val=$&half rise=1
meas tran fall_clk_dly_10 trig v(clk) val=$&half fall=1 targ v(dly10) val=$&half fall=1
meas tran rise_tap1_ft1_10 trig v(tap1) val=$&half rise=1 targ v(ft1_10) val=$&half rise=1
meas tran fall_tap1_ft1_10 trig v(tap1) val=$&half fall=1 targ v(ft1_10) val=$&half fall=1
meas tran rise_clk_ft2_10 trig v(clk) val=$&half rise=1 targ v(ft2_10) val=$&half rise=1
meas tran fall_clk_ft2_10 trig v(clk) val=$&half fall=1 targ v(ft2_10) val=$&half fall=1
meas tran rise_clk_dly_11 trig v(clk) val=$&half rise=1 targ v(dly11) val=$&half rise=1
meas tran fall_clk_dly_11 trig v(clk) val=$&half fall=1 targ v(dly11) val=$&half fall=1
meas tran rise_clk_ft1_11 trig v(clk) val=$&half rise=1 targ v(ft1_11) val=$&half rise=1
meas tran fall_clk_ft1_11 trig v(clk) val=$&half fall=1 targ v(ft1_11) val=$&half fall=1
meas tran rise_tap2_ft2_11 trig v(tap2) val=$&half rise=1 targ v(ft2_11) val=$&half rise=1
meas tran fall_tap2_ft2_11 trig v(tap2) val=$&half fall=1 targ v(ft2_11) val=$&half fall=1

* output slews, 20 to 80 percent
let low = 0.2*vdd
let high = 0.8*vdd
meas tran slew_rise_ft1_10 trig v(ft1_10) val=$&low rise=1 targ v(ft1_10) val=$&high rise=1
meas tran slew_fall_ft1_10 trig v(ft1_10) val=$&high fall=1 targ v(ft1_10) val=$&low fall=1
meas tran slew_rise_ft2_11 trig v(ft2_11) val=$&low rise=1 targ v(ft2_11) val=$&high rise=1
meas tran slew_fall_ft2_11 trig v(ft2_11) val=$&high fall=1 targ v(ft2_11) val=$&low fall=1
meas tran slew_rise_dly_10 trig v(dly10) val=$&low rise=1 targ v(dly10) val=$&high rise=1
meas tran slew_fall_dly_10 trig v(dly10) val=$&high fall=1 targ v(dly10) val=$&low fall=1

* delay line input charge per edge
meas tran charge_rise integ i(vsense) from=0.9n to=2n
meas tran charge_fall integ i(vsense) from=4n to=5n
let cline_rise = 1e15*charge_rise/vdd
let cline_fall = -1e15*charge_fall/vdd

let worst = 0
foreach arc clk_ft1_01 clk_ft2_01 clk_dly_10 tap1_ft1_10 clk_ft2_10 clk_dly_11 clk_ft1_11 tap2_ft2_11
  let dr = rise_$arc*1e12
  let df = fall_$arc*1e12
  let skew = 100*abs(dr - df)/((dr + df - abs(dr - df))/2)
  echo "arc $arc: rise $&dr ps  fall $&df ps  skew $&skew %"
  if skew gt worst
    let worst = skew
  end
end
echo "skew_pct $&worst"

let spread_r = 1e12*(rise_clk_ft1_11 - rise_clk_ft1_01)
let spread_f = 1e12*(fall_clk_ft1_11 - fall_clk_ft1_01)
echo "CLK to FT1, mode 11 less mode 01: rise $&spread_r ps  fall $&spread_f ps"
let spread_r = 1e12*(rise_clk_ft2_10 - rise_clk_ft2_01)
let spread_f = 1e12*(fall_clk_ft2_10 - fall_clk_ft2_01)
echo "CLK to FT2, mode 10 less mode 01: rise $&spread_r ps  fall $&spread_f ps"
let spread_r = 1e12*(rise_clk_dly_11 - rise_clk_dly_10)
let spread_f = 1e12*(fall_clk_dly_11 - fall_clk_dly_10)
echo "CLK to DLY, mode 11 less mode 10: rise $&spread_r ps  fall $&spread_f ps"

let s1 = 1e12*slew_rise_ft1_10
let s2 = 1e12*slew_fall_ft1_10
echo "slew TAP1 to FT1: rise $&s1 ps  fall $&s2 ps"
let s1 = 1e12*slew_rise_ft2_11
let s2 = 1e12*slew_fall_ft2_11
echo "slew TAP2 to FT2: rise $&s1 ps  fall $&s2 ps"
let s1 = 1e12*slew_rise_dly_10
let s2 = 1e12*slew_fall_dly_10
echo "slew CLK to DLY: rise $&s1 ps  fall $&s2 ps"
echo "delay line input charge over vdd: rise $&cline_rise fF  fall $&cline_fall fF"
.endc
