.include benches/stimulus.cir
.include cdl/windo_dand2f_1.cdl

vpwr vpwr 0 {vdd}
vhigh high 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n {ramp} {ramp} 2n 4n)

xab high high clk clk 0 0 vpwr vpwr out_ab windo_dand2f_1
cload_ab out_ab 0 5.48f

.control
let half = vdd/2
tran 1p 10n
meas tran evaluate_ab trig v(clk) val=$&half rise=2 targ v(out_ab) val=$&half rise=2
meas tran precharge_ab trig v(clk) val=$&half fall=2 targ v(out_ab) val=$&half fall=2

* keepers removed
alter @m.xab.xkeeper.msky130_fd_pr__pfet_01v8_hvt[m] = 1e-6
tran 1p 10n
meas tran evaluate_ab_bare trig v(clk) val=$&half rise=2 targ v(out_ab) val=$&half rise=2
meas tran precharge_ab_bare trig v(clk) val=$&half fall=2 targ v(out_ab) val=$&half fall=2

let de = tran1.evaluate_ab*1e12
let dp = tran1.precharge_ab*1e12
let db = evaluate_ab_bare*1e12
let skew = 200*abs(de - dp)/(de + dp - abs(de - dp))
let slowdown = 100*(de/db - 1)
echo "state ab: evaluate $&de ps  precharge $&dp ps  skew $&skew %  evaluate without keeper $&db ps  keeper slowdown $&slowdown %"
.endc
