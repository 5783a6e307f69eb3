* signoff's extraction of windo_dor2f_1 and of the kit's or2_1 (make extract), and a copy of the first
* without its keeper line, windo_dor2f_1_nokeeper (doc/dor2f_sizing.md gives the command that writes it)
.include benches/stimulus.cir
.include benches/../build/extracted/windo_dor2f_1.spice
.include benches/../build/extracted/windo_dor2f_1_nokeeper.spice
.include benches/../build/extracted/sky130_fd_sc_hd__or2_1.spice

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
xbare_ab high high clk clk 0 0 vpwr vpwr out_bare_ab windo_dor2f_1_nokeeper
cload_bare_ab out_bare_ab 0 5.48f
xbare_a high 0 clk clk 0 0 vpwr vpwr out_bare_a windo_dor2f_1_nokeeper
cload_bare_a out_bare_a 0 5.48f
xbare_b 0 high clk clk 0 0 vpwr vpwr out_bare_b windo_dor2f_1_nokeeper
cload_bare_b out_bare_b 0 5.48f

* data arcs, each input rising 0.7 ns after CLK with the other input low
vdata data 0 pulse(0 {vdd} 1.7n {ramp} {ramp} 2n 4n)
xa data 0 clk clk 0 0 vpwr vpwr out_a windo_dor2f_1
cload_a out_a 0 5.48f
xb 0 data clk clk 0 0 vpwr vpwr out_b windo_dor2f_1
cload_b out_b 0 5.48f

* or2_1, each input rising and falling with the other input low
xkit_a data 0 0 0 vpwr vpwr out_kit_a sky130_fd_sc_hd__or2_1
cload_kit_a out_kit_a 0 5.48f
xkit_b 0 data 0 0 vpwr vpwr out_kit_b sky130_fd_sc_hd__or2_1
cload_kit_b out_kit_b 0 5.48f

.control
let half = vdd/2
tran 1p 6n
meas tran evaluate_ab trig v(clk) val=$&half rise=1 targ v(out_ab) val=$&half rise=1
meas tran precharge_ab trig v(clk) val=$&half fall=1 targ v(out_ab) val=$&half fall=1
meas tran evaluate_a trig v(clk) val=$&half rise=1 targ v(out_a1) val=$&half rise=1
meas tran precharge_a trig v(clk) val=$&half fall=1 targ v(out_a1) val=$&half fall=1
meas tran evaluate_b trig v(clk) val=$&half rise=1 targ v(out_b1) val=$&half rise=1
meas tran precharge_b trig v(clk) val=$&half fall=1 targ v(out_b1) val=$&half fall=1
meas tran bare_ab trig v(clk) val=$&half rise=1 targ v(out_bare_ab) val=$&half rise=1
meas tran bare_a trig v(clk) val=$&half rise=1 targ v(out_bare_a) val=$&half rise=1
meas tran bare_b trig v(clk) val=$&half rise=1 targ v(out_bare_b) val=$&half rise=1
meas tran data_a trig v(data) val=$&half rise=1 targ v(out_a) val=$&half rise=1
meas tran data_b trig v(data) val=$&half rise=1 targ v(out_b) val=$&half rise=1
meas tran kit_a_rise trig v(data) val=$&half rise=1 targ v(out_kit_a) val=$&half rise=1
meas tran kit_a_fall trig v(data) val=$&half fall=1 targ v(out_kit_a) val=$&half fall=1
meas tran kit_b_rise trig v(data) val=$&half rise=1 targ v(out_kit_b) val=$&half rise=1
meas tran kit_b_fall trig v(data) val=$&half fall=1 targ v(out_kit_b) val=$&half fall=1

let ea = evaluate_a*1e12
let eb = evaluate_b*1e12
let eab = evaluate_ab*1e12
let pa = precharge_a*1e12
let pb = precharge_b*1e12
let pab = precharge_ab*1e12
let skew_a = 200*abs(ea - pa)/(ea + pa - abs(ea - pa))
let skew_b = 200*abs(eb - pb)/(eb + pb - abs(eb - pb))
let skew_ab = 200*abs(eab - pab)/(eab + pab - abs(eab - pab))
let slowdown_a = 100*(evaluate_a/bare_a - 1)
let slowdown_b = 100*(evaluate_b/bare_b - 1)
let slowdown_ab = 100*(evaluate_ab/bare_ab - 1)
let da = data_a*1e12
let db = data_b*1e12
let data_worst = 1e12*(data_a + data_b + abs(data_a - data_b))/2
let kit_a = (kit_a_rise + kit_a_fall + abs(kit_a_rise - kit_a_fall))/2
let kit_b = (kit_b_rise + kit_b_fall + abs(kit_b_rise - kit_b_fall))/2
let kit = 1e12*(kit_a + kit_b + abs(kit_a - kit_b))/2
let clk_worst = (ea + eb + abs(ea - eb))/2
let data_ratio = data_worst/kit
let clk_ratio = clk_worst/kit
echo "CLK arcs: A alone evaluate $&ea ps precharge $&pa ps skew $&skew_a %"
echo "CLK arcs: B alone evaluate $&eb ps precharge $&pb ps skew $&skew_b %"
echo "CLK arcs: A = B = 1 evaluate $&eab ps precharge $&pab ps skew $&skew_ab %"
echo "keeper line removed: slowdown A alone $&slowdown_a %, B alone $&slowdown_b %, A = B = 1 $&slowdown_ab %"
echo "data arcs: A $&da ps, B $&db ps"
echo "or2_1 slowest arc $&kit ps: data arc ratio $&data_ratio, CLK arc ratio $&clk_ratio"
.endc
