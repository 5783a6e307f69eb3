.include benches/stimulus.cir
.include cdl/windo_cdlao22_1.cdl

vpwr vpwr 0 {vdd}
vhigh high 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n {ramp} {ramp} 2n 4n)

xab high high 0 0 clk clk 0 0 vpwr vpwr out_ab windo_cdlao22_1
cload_ab out_ab 0 5.48f
xcd 0 0 high high clk clk 0 0 vpwr vpwr out_cd windo_cdlao22_1
cload_cd out_cd 0 5.48f
xall high high high high clk clk 0 0 vpwr vpwr out_all windo_cdlao22_1
cload_all out_all 0 5.48f

.control
let half = vdd/2
tran 1p 10n
meas tran evaluate_ab trig v(clk) val=$&half rise=2 targ v(out_ab) val=$&half rise=2
meas tran precharge_ab trig v(clk) val=$&half fall=2 targ v(out_ab) val=$&half fall=2
meas tran evaluate_cd trig v(clk) val=$&half rise=2 targ v(out_cd) val=$&half rise=2
meas tran precharge_cd trig v(clk) val=$&half fall=2 targ v(out_cd) val=$&half fall=2
meas tran evaluate_all trig v(clk) val=$&half rise=2 targ v(out_all) val=$&half rise=2
meas tran precharge_all trig v(clk) val=$&half fall=2 targ v(out_all) val=$&half fall=2

* keepers removed
alter @m.xab.xkeeper1.msky130_fd_pr__pfet_01v8_hvt[m] = 1e-6
alter @m.xab.xkeeper2.msky130_fd_pr__pfet_01v8_hvt[m] = 1e-6
alter @m.xcd.xkeeper1.msky130_fd_pr__pfet_01v8_hvt[m] = 1e-6
alter @m.xcd.xkeeper2.msky130_fd_pr__pfet_01v8_hvt[m] = 1e-6
alter @m.xall.xkeeper1.msky130_fd_pr__pfet_01v8_hvt[m] = 1e-6
alter @m.xall.xkeeper2.msky130_fd_pr__pfet_01v8_hvt[m] = 1e-6
tran 1p 10n
meas tran evaluate_ab_bare trig v(clk) val=$&half rise=2 targ v(out_ab) val=$&half rise=2
meas tran precharge_ab_bare trig v(clk) val=$&half fall=2 targ v(out_ab) val=$&half fall=2
meas tran evaluate_cd_bare trig v(clk) val=$&half rise=2 targ v(out_cd) val=$&half rise=2
meas tran precharge_cd_bare trig v(clk) val=$&half fall=2 targ v(out_cd) val=$&half fall=2
meas tran evaluate_all_bare trig v(clk) val=$&half rise=2 targ v(out_all) val=$&half rise=2
meas tran precharge_all_bare trig v(clk) val=$&half fall=2 targ v(out_all) val=$&half fall=2

let de = tran1.evaluate_ab*1e12
let dp = tran1.precharge_ab*1e12
let db = evaluate_ab_bare*1e12
let skew = 200*abs(de - dp)/(de + dp - abs(de - dp))
let slowdown = 100*(de/db - 1)
echo "state ab: evaluate $&de ps  precharge $&dp ps  skew $&skew %  evaluate without keeper $&db ps  keeper slowdown $&slowdown %"
let de = tran1.evaluate_cd*1e12
let dp = tran1.precharge_cd*1e12
let db = evaluate_cd_bare*1e12
let skew = 200*abs(de - dp)/(de + dp - abs(de - dp))
let slowdown = 100*(de/db - 1)
echo "state cd: evaluate $&de ps  precharge $&dp ps  skew $&skew %  evaluate without keeper $&db ps  keeper slowdown $&slowdown %"
let de = tran1.evaluate_all*1e12
let dp = tran1.precharge_all*1e12
let db = evaluate_all_bare*1e12
let skew = 200*abs(de - dp)/(de + dp - abs(de - dp))
let slowdown = 100*(de/db - 1)
echo "state all: evaluate $&de ps  precharge $&dp ps  skew $&skew %  evaluate without keeper $&db ps  keeper slowdown $&slowdown %"
.endc
