.include benches/stimulus.cir
.include cdl/windo_dmux2f_1.cdl

vpwr vpwr 0 {vdd}
vhigh high 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n {ramp} {ramp} 2n 4n)

* CLK arcs, FCLK with CLK, in every evaluating state (ports A0 A1 S SN CLK FCLK VGND VNB VPB VPWR X)
xs1 0 high high 0 clk clk 0 0 vpwr vpwr out_s1 windo_dmux2f_1
xs1both high high high 0 clk clk 0 0 vpwr vpwr out_s1both windo_dmux2f_1
xsn1 high 0 0 high clk clk 0 0 vpwr vpwr out_sn1 windo_dmux2f_1
xsn1both high high 0 high clk clk 0 0 vpwr vpwr out_sn1both windo_dmux2f_1
cs1 out_s1 0 5.48f
cs1both out_s1both 0 5.48f
csn1 out_sn1 0 5.48f
csn1both out_sn1both 0 5.48f

* data arcs, each input rising 0.7 ns after CLK with its stack partner high and the other data input high
vdata data 0 pulse(0 {vdd} 1.7n {ramp} {ramp} 2n 4n)
xs high high data 0 clk clk 0 0 vpwr vpwr out_s windo_dmux2f_1
xsn high high 0 data clk clk 0 0 vpwr vpwr out_sn windo_dmux2f_1
xa1 high data high 0 clk clk 0 0 vpwr vpwr out_a1 windo_dmux2f_1
xa0 data high 0 high clk clk 0 0 vpwr vpwr out_a0 windo_dmux2f_1
cs out_s 0 5.48f
csn out_sn 0 5.48f
ca1 out_a1 0 5.48f
ca0 out_a0 0 5.48f

.control
let half = vdd/2
tran 1p 6n
foreach state s1 s1both sn1 sn1both
  meas tran evaluate_{$state} trig v(clk) val=$&half rise=1 targ v(out_{$state}) val=$&half rise=1
  meas tran precharge_{$state} trig v(clk) val=$&half fall=1 targ v(out_{$state}) val=$&half fall=1
end
foreach pin s sn a1 a0
  meas tran data_{$pin} trig v(data) val=$&half rise=1 targ v(out_{$pin}) val=$&half rise=1
end

* keeper removed
foreach state s1 s1both sn1 sn1both
  alter @m.x{$state}.xkeeper.msky130_fd_pr__pfet_01v8_hvt[m] = 1e-6
end
tran 1p 6n
meas tran bare_s1both trig v(clk) val=$&half rise=1 targ v(out_s1both) val=$&half rise=1
meas tran bare_sn1both trig v(clk) val=$&half rise=1 targ v(out_sn1both) val=$&half rise=1

* feedback inverter removed as well, for the cost of the whole keeping circuit
alter @m.xs1both.xfeedbackp.msky130_fd_pr__pfet_01v8_hvt[m] = 1e-6
alter @m.xs1both.xfeedbackn.msky130_fd_pr__nfet_01v8[m] = 1e-6
tran 1p 6n
meas tran open_s1both trig v(clk) val=$&half rise=1 targ v(out_s1both) val=$&half rise=1

let worst = 0
foreach state s1 s1both sn1 sn1both
  let de = tran1.evaluate_{$state}*1e12
  let dp = tran1.precharge_{$state}*1e12
  let skew = 200*abs(de - dp)/(de + dp - abs(de - dp))
  if skew > worst
    let worst = skew
  end
  echo "CLK arcs, state $state: evaluate $&de ps, precharge $&dp ps, skew $&skew %"
end
echo "worst skew $&worst %"
foreach pin s sn a1 a0
  let dd = tran1.data_{$pin}*1e12
  echo "data arc from $pin: $&dd ps"
end
let de = tran1.evaluate_s1both*1e12
let dbare = tran2.bare_s1both*1e12
let dopen = open_s1both*1e12
let slowdown = 100*(de/dbare - 1)
let circuit = 100*(de/dopen - 1)
echo "keeper removed, A0 = A1 = S = 1: evaluate $&dbare ps, keeper slowdown $&slowdown %"
echo "keeper and feedback inverter removed: evaluate $&dopen ps, slowdown by both $&circuit %"
.endc
