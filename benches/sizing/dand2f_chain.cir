* written by python3 benches/write_decks.py; edit the script, not this file
.include cdl/windo_dand2f_1.cdl

vpwr vpwr 0 {vdd}
vclk clk 0 pwl(0.0000n 0 2.0000n 0 2.2042n {vdd} 4.0000n {vdd} 4.2042n 0 7.0000n 0 7.2042n {vdd} 9.0000n {vdd} 9.2042n 0 9.5500n 0 9.7542n {vdd} 11.5500n {vdd} 11.7542n 0 12.0500n 0 12.2542n {vdd} 14.0500n {vdd} 14.2542n 0 14.5000n 0 14.7042n {vdd} 16.5000n {vdd} 16.7042n 0 16.9000n 0 17.1042n {vdd} 18.9000n {vdd} 19.1042n 0 19.2500n 0 19.4542n {vdd} 21.2500n {vdd} 21.4542n 0 21.5500n 0 21.7542n {vdd} 23.5500n {vdd} 23.7542n 0 23.8000n 0 24.0042n {vdd})

* stage 1 footed, stages 2 and 3 with the footer held on
xstage1 vpwr vpwr clk clk 0 0 vpwr vpwr x1 windo_dand2f_1
xstage2 x1 x1 clk vpwr 0 0 vpwr vpwr x2 windo_dand2f_1
xstage3 x2 x2 clk vpwr 0 0 vpwr vpwr x3 windo_dand2f_1
cload x3 0 5.48f

* single stage for reference
xsingle vpwr vpwr clk clk 0 0 vpwr vpwr xs windo_dand2f_1
csingle xs 0 5.48f

.control
let half = vdd/2
let tenth = 0.1*vdd
tran 1p 26.3000n
meas tran fall_s trig v(clk) val=$&half fall=1 targ v(xs) val=$&half fall=1
meas tran fall_1 trig v(clk) val=$&half fall=1 targ v(x1) val=$&half fall=1
meas tran fall_2 trig v(clk) val=$&half fall=1 targ v(x2) val=$&half fall=1
meas tran fall_3 trig v(clk) val=$&half fall=1 targ v(x3) val=$&half fall=1
let single = fall_s*1e12
let stage1 = fall_1*1e12
let stage2 = fall_2*1e12
let stage3 = fall_3*1e12
echo "precharge delay from CLK falling: single stage $&single ps, stage 1 $&stage1 ps, stage 2 $&stage2 ps, stage 3 $&stage3 ps"
meas tran end_2 when v(clk)=$&half rise=3
meas tran ats_2 find v(xs) at=end_2
meas tran at1_2 find v(x1) at=end_2
meas tran at2_2 find v(x2) at=end_2
meas tran at3_2 find v(x3) at=end_2
let width = 550
echo "low phase $&width ps: X at CLK rising, single $&ats_2 V, stage 1 $&at1_2 V, stage 2 $&at2_2 V, stage 3 $&at3_2 V (precharged below $&tenth V)"
meas tran end_3 when v(clk)=$&half rise=4
meas tran ats_3 find v(xs) at=end_3
meas tran at1_3 find v(x1) at=end_3
meas tran at2_3 find v(x2) at=end_3
meas tran at3_3 find v(x3) at=end_3
let width = 500
echo "low phase $&width ps: X at CLK rising, single $&ats_3 V, stage 1 $&at1_3 V, stage 2 $&at2_3 V, stage 3 $&at3_3 V (precharged below $&tenth V)"
meas tran end_4 when v(clk)=$&half rise=5
meas tran ats_4 find v(xs) at=end_4
meas tran at1_4 find v(x1) at=end_4
meas tran at2_4 find v(x2) at=end_4
meas tran at3_4 find v(x3) at=end_4
let width = 450
echo "low phase $&width ps: X at CLK rising, single $&ats_4 V, stage 1 $&at1_4 V, stage 2 $&at2_4 V, stage 3 $&at3_4 V (precharged below $&tenth V)"
meas tran end_5 when v(clk)=$&half rise=6
meas tran ats_5 find v(xs) at=end_5
meas tran at1_5 find v(x1) at=end_5
meas tran at2_5 find v(x2) at=end_5
meas tran at3_5 find v(x3) at=end_5
let width = 400
echo "low phase $&width ps: X at CLK rising, single $&ats_5 V, stage 1 $&at1_5 V, stage 2 $&at2_5 V, stage 3 $&at3_5 V (precharged below $&tenth V)"
meas tran end_6 when v(clk)=$&half rise=7
meas tran ats_6 find v(xs) at=end_6
meas tran at1_6 find v(x1) at=end_6
meas tran at2_6 find v(x2) at=end_6
meas tran at3_6 find v(x3) at=end_6
let width = 350
echo "low phase $&width ps: X at CLK rising, single $&ats_6 V, stage 1 $&at1_6 V, stage 2 $&at2_6 V, stage 3 $&at3_6 V (precharged below $&tenth V)"
meas tran end_7 when v(clk)=$&half rise=8
meas tran ats_7 find v(xs) at=end_7
meas tran at1_7 find v(x1) at=end_7
meas tran at2_7 find v(x2) at=end_7
meas tran at3_7 find v(x3) at=end_7
let width = 300
echo "low phase $&width ps: X at CLK rising, single $&ats_7 V, stage 1 $&at1_7 V, stage 2 $&at2_7 V, stage 3 $&at3_7 V (precharged below $&tenth V)"
meas tran end_8 when v(clk)=$&half rise=9
meas tran ats_8 find v(xs) at=end_8
meas tran at1_8 find v(x1) at=end_8
meas tran at2_8 find v(x2) at=end_8
meas tran at3_8 find v(x3) at=end_8
let width = 250
echo "low phase $&width ps: X at CLK rising, single $&ats_8 V, stage 1 $&at1_8 V, stage 2 $&at2_8 V, stage 3 $&at3_8 V (precharged below $&tenth V)"
.endc
