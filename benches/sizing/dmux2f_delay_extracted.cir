* signoff's extraction of windo_dmux2f_1 (make extract) and a copy without its keeper line,
* windo_dmux2f_1_nokeeper (doc/dmux2f_sizing.md gives the command that writes it)
.include benches/stimulus.cir
.include benches/../build/extracted/windo_dmux2f_1.spice
.include benches/../build/extracted/windo_dmux2f_1_nokeeper.spice

vpwr vpwr 0 {vdd}
vhigh high 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n {ramp} {ramp} 2n 4n)

* CLK arcs, FCLK with CLK, in every evaluating state (ports A0 A1 S SN CLK FCLK VGND VNB VPB VPWR X)
xs1 0 high high 0 clk clk 0 0 vpwr vpwr out_s1 windo_dmux2f_1
xs1both high high high 0 clk clk 0 0 vpwr vpwr out_s1both windo_dmux2f_1
xsn1 high 0 0 high clk clk 0 0 vpwr vpwr out_sn1 windo_dmux2f_1
xsn1both high high 0 high clk clk 0 0 vpwr vpwr out_sn1both windo_dmux2f_1
xbare_s1both high high high 0 clk clk 0 0 vpwr vpwr out_bare_s1both windo_dmux2f_1_nokeeper
xbare_sn1both high high 0 high clk clk 0 0 vpwr vpwr out_bare_sn1both windo_dmux2f_1_nokeeper
cbare_s1both out_bare_s1both 0 5.48f
cbare_sn1both out_bare_sn1both 0 5.48f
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
foreach state s1both sn1both
  meas tran bare_{$state} trig v(clk) val=$&half rise=1 targ v(out_bare_{$state}) val=$&half rise=1
end
foreach pin s sn a1 a0
  meas tran data_{$pin} trig v(data) val=$&half rise=1 targ v(out_{$pin}) val=$&half rise=1
end

let worst = 0
foreach state s1 s1both sn1 sn1both
  let de = evaluate_{$state}*1e12
  let dp = precharge_{$state}*1e12
  let skew = 200*abs(de - dp)/(de + dp - abs(de - dp))
  if skew > worst
    let worst = skew
  end
  echo "CLK arcs, state $state: evaluate $&de ps, precharge $&dp ps, skew $&skew %"
end
echo "worst skew $&worst %"
foreach pin s sn a1 a0
  let dd = data_{$pin}*1e12
  echo "data arc from $pin: $&dd ps"
end
foreach state s1both sn1both
  let de = evaluate_{$state}*1e12
  let dbare = bare_{$state}*1e12
  let slowdown = 100*(de/dbare - 1)
  echo "keeper line removed, state $state: evaluate $&dbare ps, keeper slowdown $&slowdown %"
end
.endc
