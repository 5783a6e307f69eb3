.include benches/stimulus.cir
.include cdl/windo_dor2f_1.cdl

vpwr vpwr 0 {vdd}
vhigh high 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n {ramp} {ramp} 2n 4n)

* CLK arcs, FCLK with CLK
xab high high clk clk 0 0 vpwr vpwr out_ab windo_dor2f_1
cload_ab out_ab 0 5.48f
xa1 high 0 clk clk 0 0 vpwr vpwr out_a1 windo_dor2f_1
cload_a1 out_a1 0 5.48f
xb1 0 high clk clk 0 0 vpwr vpwr out_b1 windo_dor2f_1
cload_b1 out_b1 0 5.48f

* data arcs, each input rising 0.7 ns after CLK with the other input low
vdata data 0 pulse(0 {vdd} 1.7n {ramp} {ramp} 2n 4n)
xa data 0 clk clk 0 0 vpwr vpwr out_a windo_dor2f_1
cload_a out_a 0 5.48f
xb 0 data clk clk 0 0 vpwr vpwr out_b windo_dor2f_1
cload_b out_b 0 5.48f

.control
let half = vdd/2
tran 1p 6n
meas tran evaluate_ab trig v(clk) val=$&half rise=1 targ v(out_ab) val=$&half rise=1
meas tran precharge_ab trig v(clk) val=$&half fall=1 targ v(out_ab) val=$&half fall=1
meas tran evaluate_a trig v(clk) val=$&half rise=1 targ v(out_a1) val=$&half rise=1
meas tran precharge_a trig v(clk) val=$&half fall=1 targ v(out_a1) val=$&half fall=1
meas tran evaluate_b trig v(clk) val=$&half rise=1 targ v(out_b1) val=$&half rise=1
meas tran precharge_b trig v(clk) val=$&half fall=1 targ v(out_b1) val=$&half fall=1
meas tran data_a trig v(data) val=$&half rise=1 targ v(out_a) val=$&half rise=1
meas tran data_b trig v(data) val=$&half rise=1 targ v(out_b) val=$&half rise=1

* keeper removed
alter @m.xa1.xkeeper.msky130_fd_pr__pfet_01v8_hvt[m] = 1e-6
alter @m.xab.xkeeper.msky130_fd_pr__pfet_01v8_hvt[m] = 1e-6
tran 1p 6n
meas tran bare_a trig v(clk) val=$&half rise=1 targ v(out_a1) val=$&half rise=1
meas tran bare_ab trig v(clk) val=$&half rise=1 targ v(out_ab) val=$&half rise=1

* feedback inverter removed as well, for the cost of the whole keeping circuit
alter @m.xa1.xfeedbackp.msky130_fd_pr__pfet_01v8_hvt[m] = 1e-6
alter @m.xa1.xfeedbackn.msky130_fd_pr__nfet_01v8[m] = 1e-6
tran 1p 6n
meas tran open_a trig v(clk) val=$&half rise=1 targ v(out_a1) val=$&half rise=1

let ea = tran1.evaluate_a*1e12
let eb = tran1.evaluate_b*1e12
let eab = tran1.evaluate_ab*1e12
let pa = tran1.precharge_a*1e12
let pb = tran1.precharge_b*1e12
let pab = tran1.precharge_ab*1e12
let skew_a = 200*abs(ea - pa)/(ea + pa - abs(ea - pa))
let skew_ab = 200*abs(eab - pab)/(eab + pab - abs(eab - pab))
let da = tran1.data_a*1e12
let db = tran1.data_b*1e12
let bare_a = tran2.bare_a*1e12
let bare_ab = tran2.bare_ab*1e12
let slowdown_a = 100*(ea/bare_a - 1)
let slowdown_ab = 100*(eab/bare_ab - 1)
let open_a = open_a*1e12
let circuit_a = 100*(ea/open_a - 1)
echo "CLK arcs: A alone evaluate $&ea ps precharge $&pa ps skew $&skew_a %"
echo "CLK arcs: B alone evaluate $&eb ps precharge $&pb ps"
echo "CLK arcs: A = B = 1 evaluate $&eab ps precharge $&pab ps skew $&skew_ab %"
echo "data arcs: A $&da ps, B $&db ps"
echo "keeper removed: evaluate A alone $&bare_a ps, A = B = 1 $&bare_ab ps, keeper slowdown $&slowdown_a %, $&slowdown_ab %"
echo "keeper and feedback inverter removed: evaluate A alone $&open_a ps, slowdown by both $&circuit_a %"
.endc
