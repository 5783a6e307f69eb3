* written by python3 benches/cdlao21_decks.py; edit the script, not this file
.include benches/stimulus.cir
.include cdl/windo_cdlao21_1.cdl
.include ../../build/benches/schematic/windo_cdlao21_1_bare.spice
.include ../../build/benches/schematic/windo_cdlao21_1_noclear.spice
.include pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vpwr vpwr 0 {vdd}
vhigh high 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n {ramp} {ramp} 2n 4n)

* every evaluating state, FCLK with CLK, with and without the keepers
xe001 0 0 high clk clk 0 0 vpwr vpwr e001 windo_cdlao21_1
ce001 e001 0 5.48f
xb001 0 0 high clk clk 0 0 vpwr vpwr b001 windo_cdlao21_1_bare
cb001 b001 0 5.48f
xe011 0 high high clk clk 0 0 vpwr vpwr e011 windo_cdlao21_1
ce011 e011 0 5.48f
xb011 0 high high clk clk 0 0 vpwr vpwr b011 windo_cdlao21_1_bare
cb011 b011 0 5.48f
xe101 high 0 high clk clk 0 0 vpwr vpwr e101 windo_cdlao21_1
ce101 e101 0 5.48f
xb101 high 0 high clk clk 0 0 vpwr vpwr b101 windo_cdlao21_1_bare
cb101 b101 0 5.48f
xe110 high high 0 clk clk 0 0 vpwr vpwr e110 windo_cdlao21_1
ce110 e110 0 5.48f
xb110 high high 0 clk clk 0 0 vpwr vpwr b110 windo_cdlao21_1_bare
cb110 b110 0 5.48f
xe111 high high high clk clk 0 0 vpwr vpwr e111 windo_cdlao21_1
ce111 e111 0 5.48f
xb111 high high high clk clk 0 0 vpwr vpwr b111 windo_cdlao21_1_bare
cb111 b111 0 5.48f

* FCLK after CLK, state 110 and 001, FCLK rising 0, 50, 100 and 150 ps after CLK
vlag0 lag0 0 pulse(0 {vdd} 1.0000n {ramp} {ramp} 2n 4n)
xl0_110 high high 0 clk lag0 0 0 vpwr vpwr l0_110 windo_cdlao21_1
cl0_110 l0_110 0 5.48f
xl0_001 0 0 high clk lag0 0 0 vpwr vpwr l0_001 windo_cdlao21_1
cl0_001 l0_001 0 5.48f
vlag1 lag1 0 pulse(0 {vdd} 1.0500n {ramp} {ramp} 2n 4n)
xl1_110 high high 0 clk lag1 0 0 vpwr vpwr l1_110 windo_cdlao21_1
cl1_110 l1_110 0 5.48f
xl1_001 0 0 high clk lag1 0 0 vpwr vpwr l1_001 windo_cdlao21_1
cl1_001 l1_001 0 5.48f
vlag2 lag2 0 pulse(0 {vdd} 1.1000n {ramp} {ramp} 2n 4n)
xl2_110 high high 0 clk lag2 0 0 vpwr vpwr l2_110 windo_cdlao21_1
cl2_110 l2_110 0 5.48f
xl2_001 0 0 high clk lag2 0 0 vpwr vpwr l2_001 windo_cdlao21_1
cl2_001 l2_001 0 5.48f
vlag3 lag3 0 pulse(0 {vdd} 1.1500n {ramp} {ramp} 2n 4n)
xl3_110 high high 0 clk lag3 0 0 vpwr vpwr l3_110 windo_cdlao21_1
cl3_110 l3_110 0 5.48f
xl3_001 0 0 high clk lag3 0 0 vpwr vpwr l3_001 windo_cdlao21_1
cl3_001 l3_001 0 5.48f

* data arcs: CLK and FCLK high, one pin rises with its partner high and the other stack off
vdclk dclk 0 pwl(0 0 0.5n 0 {0.5n + ramp} {vdd})
vpin pin 0 pwl(0 0 1.5n 0 {1.5n + ramp} {vdd})
xda0 pin high 0 dclk dclk 0 0 vpwr vpwr da0 windo_cdlao21_1
cda0 da0 0 5.48f
xdb0 high pin 0 dclk dclk 0 0 vpwr vpwr db0 windo_cdlao21_1
cdb0 db0 0 5.48f
xdc00 0 0 pin dclk dclk 0 0 vpwr vpwr dc00 windo_cdlao21_1
cdc00 dc00 0 5.48f
xdc01 0 high pin dclk dclk 0 0 vpwr vpwr dc01 windo_cdlao21_1
cdc01 dc01 0 5.48f
xdc10 high 0 pin dclk dclk 0 0 vpwr vpwr dc10 windo_cdlao21_1
cdc10 dc10 0 5.48f

* sky130_fd_sc_hd__a21o_1, each input rising and falling with the others holding the output on the input
vkin kin 0 pwl(0 0 1.5n 0 {1.5n + ramp} {vdd} 3.5n {vdd} {3.5n + ramp} 0)
xka1 kin high 0 0 0 vpwr vpwr ka1 sky130_fd_sc_hd__a21o_1
cka1 ka1 0 5.48f
xka2 high kin 0 0 0 vpwr vpwr ka2 sky130_fd_sc_hd__a21o_1
cka2 ka2 0 5.48f
xkb100 0 0 kin 0 0 vpwr vpwr kb100 sky130_fd_sc_hd__a21o_1
ckb100 kb100 0 5.48f
xkb101 0 high kin 0 0 vpwr vpwr kb101 sky130_fd_sc_hd__a21o_1
ckb101 kb101 0 5.48f
xkb110 high 0 kin 0 0 vpwr vpwr kb110 sky130_fd_sc_hd__a21o_1
ckb110 kb110 0 5.48f

* a long fight: CLK falls with FCLK high and a stack held on, with and without the clock-bar nfet
vfclk fclk 0 pwl(0 0 0.5000n 0 0.7042n {vdd} 1.5000n {vdd} 1.7042n 0)
xfab high high 0 fclk vpwr 0 0 vpwr vpwr fab windo_cdlao21_1
cfab fab 0 5.48f
xfab_noclear high high 0 fclk vpwr 0 0 vpwr vpwr fab_noclear windo_cdlao21_1_noclear
cfab_noclear fab_noclear 0 5.48f
xfc 0 0 high fclk vpwr 0 0 vpwr vpwr fc windo_cdlao21_1
cfc fc 0 5.48f
xfc_noclear 0 0 high fclk vpwr 0 0 vpwr vpwr fc_noclear windo_cdlao21_1_noclear
cfc_noclear fc_noclear 0 5.48f

.control
let half = vdd/2
tran 1p 8n 0 5p
let skew_worst = 0
set skew_at = none
let slow_worst = 0
set slow_at = none
meas tran ev001 trig v(clk) val=$&half rise=2 targ v(e001) val=$&half rise=2
meas tran pr001 trig v(clk) val=$&half fall=2 targ v(e001) val=$&half fall=2
meas tran bare001 trig v(clk) val=$&half rise=2 targ v(b001) val=$&half rise=2
let de = 1e12*ev001
let dp = 1e12*pr001
let db = 1e12*bare001
let skew = 200*abs(de - dp)/(de + dp - abs(de - dp))
let slow = 100*(de/db - 1)
echo "state ABC = 001: evaluate $&de ps, precharge $&dp ps, skew $&skew %, evaluate without keepers $&db ps, keeper slowdown $&slow %"
if skew gt skew_worst
  let skew_worst = skew
  set skew_at = abc_001
end
if slow gt slow_worst
  let slow_worst = slow
  set slow_at = abc_001
end
meas tran ev011 trig v(clk) val=$&half rise=2 targ v(e011) val=$&half rise=2
meas tran pr011 trig v(clk) val=$&half fall=2 targ v(e011) val=$&half fall=2
meas tran bare011 trig v(clk) val=$&half rise=2 targ v(b011) val=$&half rise=2
let de = 1e12*ev011
let dp = 1e12*pr011
let db = 1e12*bare011
let skew = 200*abs(de - dp)/(de + dp - abs(de - dp))
let slow = 100*(de/db - 1)
echo "state ABC = 011: evaluate $&de ps, precharge $&dp ps, skew $&skew %, evaluate without keepers $&db ps, keeper slowdown $&slow %"
if skew gt skew_worst
  let skew_worst = skew
  set skew_at = abc_011
end
if slow gt slow_worst
  let slow_worst = slow
  set slow_at = abc_011
end
meas tran ev101 trig v(clk) val=$&half rise=2 targ v(e101) val=$&half rise=2
meas tran pr101 trig v(clk) val=$&half fall=2 targ v(e101) val=$&half fall=2
meas tran bare101 trig v(clk) val=$&half rise=2 targ v(b101) val=$&half rise=2
let de = 1e12*ev101
let dp = 1e12*pr101
let db = 1e12*bare101
let skew = 200*abs(de - dp)/(de + dp - abs(de - dp))
let slow = 100*(de/db - 1)
echo "state ABC = 101: evaluate $&de ps, precharge $&dp ps, skew $&skew %, evaluate without keepers $&db ps, keeper slowdown $&slow %"
if skew gt skew_worst
  let skew_worst = skew
  set skew_at = abc_101
end
if slow gt slow_worst
  let slow_worst = slow
  set slow_at = abc_101
end
meas tran ev110 trig v(clk) val=$&half rise=2 targ v(e110) val=$&half rise=2
meas tran pr110 trig v(clk) val=$&half fall=2 targ v(e110) val=$&half fall=2
meas tran bare110 trig v(clk) val=$&half rise=2 targ v(b110) val=$&half rise=2
let de = 1e12*ev110
let dp = 1e12*pr110
let db = 1e12*bare110
let skew = 200*abs(de - dp)/(de + dp - abs(de - dp))
let slow = 100*(de/db - 1)
echo "state ABC = 110: evaluate $&de ps, precharge $&dp ps, skew $&skew %, evaluate without keepers $&db ps, keeper slowdown $&slow %"
if skew gt skew_worst
  let skew_worst = skew
  set skew_at = abc_110
end
if slow gt slow_worst
  let slow_worst = slow
  set slow_at = abc_110
end
meas tran ev111 trig v(clk) val=$&half rise=2 targ v(e111) val=$&half rise=2
meas tran pr111 trig v(clk) val=$&half fall=2 targ v(e111) val=$&half fall=2
meas tran bare111 trig v(clk) val=$&half rise=2 targ v(b111) val=$&half rise=2
let de = 1e12*ev111
let dp = 1e12*pr111
let db = 1e12*bare111
let skew = 200*abs(de - dp)/(de + dp - abs(de - dp))
let slow = 100*(de/db - 1)
echo "state ABC = 111: evaluate $&de ps, precharge $&dp ps, skew $&skew %, evaluate without keepers $&db ps, keeper slowdown $&slow %"
if skew gt skew_worst
  let skew_worst = skew
  set skew_at = abc_111
end
if slow gt slow_worst
  let slow_worst = slow
  set slow_at = abc_111
end
meas tran t_l0_110 trig v(clk) val=$&half rise=2 targ v(l0_110) val=$&half rise=2
meas tran f_l0_110 trig v(lag0) val=$&half rise=2 targ v(l0_110) val=$&half rise=2
let from_clk = 1e12*t_l0_110
let from_fclk = 1e12*f_l0_110
echo "FCLK 0 ps after CLK, state ABC = 110: X from CLK $&from_clk ps, from FCLK $&from_fclk ps"
meas tran t_l0_001 trig v(clk) val=$&half rise=2 targ v(l0_001) val=$&half rise=2
meas tran f_l0_001 trig v(lag0) val=$&half rise=2 targ v(l0_001) val=$&half rise=2
let from_clk = 1e12*t_l0_001
let from_fclk = 1e12*f_l0_001
echo "FCLK 0 ps after CLK, state ABC = 001: X from CLK $&from_clk ps, from FCLK $&from_fclk ps"
meas tran t_l1_110 trig v(clk) val=$&half rise=2 targ v(l1_110) val=$&half rise=2
meas tran f_l1_110 trig v(lag1) val=$&half rise=2 targ v(l1_110) val=$&half rise=2
let from_clk = 1e12*t_l1_110
let from_fclk = 1e12*f_l1_110
echo "FCLK 50 ps after CLK, state ABC = 110: X from CLK $&from_clk ps, from FCLK $&from_fclk ps"
meas tran t_l1_001 trig v(clk) val=$&half rise=2 targ v(l1_001) val=$&half rise=2
meas tran f_l1_001 trig v(lag1) val=$&half rise=2 targ v(l1_001) val=$&half rise=2
let from_clk = 1e12*t_l1_001
let from_fclk = 1e12*f_l1_001
echo "FCLK 50 ps after CLK, state ABC = 001: X from CLK $&from_clk ps, from FCLK $&from_fclk ps"
meas tran t_l2_110 trig v(clk) val=$&half rise=2 targ v(l2_110) val=$&half rise=2
meas tran f_l2_110 trig v(lag2) val=$&half rise=2 targ v(l2_110) val=$&half rise=2
let from_clk = 1e12*t_l2_110
let from_fclk = 1e12*f_l2_110
echo "FCLK 100 ps after CLK, state ABC = 110: X from CLK $&from_clk ps, from FCLK $&from_fclk ps"
meas tran t_l2_001 trig v(clk) val=$&half rise=2 targ v(l2_001) val=$&half rise=2
meas tran f_l2_001 trig v(lag2) val=$&half rise=2 targ v(l2_001) val=$&half rise=2
let from_clk = 1e12*t_l2_001
let from_fclk = 1e12*f_l2_001
echo "FCLK 100 ps after CLK, state ABC = 001: X from CLK $&from_clk ps, from FCLK $&from_fclk ps"
meas tran t_l3_110 trig v(clk) val=$&half rise=2 targ v(l3_110) val=$&half rise=2
meas tran f_l3_110 trig v(lag3) val=$&half rise=2 targ v(l3_110) val=$&half rise=2
let from_clk = 1e12*t_l3_110
let from_fclk = 1e12*f_l3_110
echo "FCLK 150 ps after CLK, state ABC = 110: X from CLK $&from_clk ps, from FCLK $&from_fclk ps"
meas tran t_l3_001 trig v(clk) val=$&half rise=2 targ v(l3_001) val=$&half rise=2
meas tran f_l3_001 trig v(lag3) val=$&half rise=2 targ v(l3_001) val=$&half rise=2
let from_clk = 1e12*t_l3_001
let from_fclk = 1e12*f_l3_001
echo "FCLK 150 ps after CLK, state ABC = 001: X from CLK $&from_clk ps, from FCLK $&from_fclk ps"
let data_worst = 0
set data_at = none
meas tran t_da0 trig v(pin) val=$&half rise=1 targ v(da0) val=$&half rise=1
let delay = 1e12*t_da0
echo "data arc da0: $&delay ps"
if delay gt data_worst
  let data_worst = delay
  set data_at = da0
end
meas tran t_db0 trig v(pin) val=$&half rise=1 targ v(db0) val=$&half rise=1
let delay = 1e12*t_db0
echo "data arc db0: $&delay ps"
if delay gt data_worst
  let data_worst = delay
  set data_at = db0
end
meas tran t_dc00 trig v(pin) val=$&half rise=1 targ v(dc00) val=$&half rise=1
let delay = 1e12*t_dc00
echo "data arc dc00: $&delay ps"
if delay gt data_worst
  let data_worst = delay
  set data_at = dc00
end
meas tran t_dc01 trig v(pin) val=$&half rise=1 targ v(dc01) val=$&half rise=1
let delay = 1e12*t_dc01
echo "data arc dc01: $&delay ps"
if delay gt data_worst
  let data_worst = delay
  set data_at = dc01
end
meas tran t_dc10 trig v(pin) val=$&half rise=1 targ v(dc10) val=$&half rise=1
let delay = 1e12*t_dc10
echo "data arc dc10: $&delay ps"
if delay gt data_worst
  let data_worst = delay
  set data_at = dc10
end
let kit_worst = 0
set kit_at = none
meas tran t_ka1rise trig v(kin) val=$&half rise=1 targ v(ka1) val=$&half rise=1
let delay = 1e12*t_ka1rise
echo "sky130_fd_sc_hd__a21o_1 arc ka1 rise: $&delay ps"
if delay gt kit_worst
  let kit_worst = delay
  set kit_at = ka1rise
end
meas tran t_ka1fall trig v(kin) val=$&half fall=1 targ v(ka1) val=$&half fall=1
let delay = 1e12*t_ka1fall
echo "sky130_fd_sc_hd__a21o_1 arc ka1 fall: $&delay ps"
if delay gt kit_worst
  let kit_worst = delay
  set kit_at = ka1fall
end
meas tran t_ka2rise trig v(kin) val=$&half rise=1 targ v(ka2) val=$&half rise=1
let delay = 1e12*t_ka2rise
echo "sky130_fd_sc_hd__a21o_1 arc ka2 rise: $&delay ps"
if delay gt kit_worst
  let kit_worst = delay
  set kit_at = ka2rise
end
meas tran t_ka2fall trig v(kin) val=$&half fall=1 targ v(ka2) val=$&half fall=1
let delay = 1e12*t_ka2fall
echo "sky130_fd_sc_hd__a21o_1 arc ka2 fall: $&delay ps"
if delay gt kit_worst
  let kit_worst = delay
  set kit_at = ka2fall
end
meas tran t_kb100rise trig v(kin) val=$&half rise=1 targ v(kb100) val=$&half rise=1
let delay = 1e12*t_kb100rise
echo "sky130_fd_sc_hd__a21o_1 arc kb100 rise: $&delay ps"
if delay gt kit_worst
  let kit_worst = delay
  set kit_at = kb100rise
end
meas tran t_kb100fall trig v(kin) val=$&half fall=1 targ v(kb100) val=$&half fall=1
let delay = 1e12*t_kb100fall
echo "sky130_fd_sc_hd__a21o_1 arc kb100 fall: $&delay ps"
if delay gt kit_worst
  let kit_worst = delay
  set kit_at = kb100fall
end
meas tran t_kb101rise trig v(kin) val=$&half rise=1 targ v(kb101) val=$&half rise=1
let delay = 1e12*t_kb101rise
echo "sky130_fd_sc_hd__a21o_1 arc kb101 rise: $&delay ps"
if delay gt kit_worst
  let kit_worst = delay
  set kit_at = kb101rise
end
meas tran t_kb101fall trig v(kin) val=$&half fall=1 targ v(kb101) val=$&half fall=1
let delay = 1e12*t_kb101fall
echo "sky130_fd_sc_hd__a21o_1 arc kb101 fall: $&delay ps"
if delay gt kit_worst
  let kit_worst = delay
  set kit_at = kb101fall
end
meas tran t_kb110rise trig v(kin) val=$&half rise=1 targ v(kb110) val=$&half rise=1
let delay = 1e12*t_kb110rise
echo "sky130_fd_sc_hd__a21o_1 arc kb110 rise: $&delay ps"
if delay gt kit_worst
  let kit_worst = delay
  set kit_at = kb110rise
end
meas tran t_kb110fall trig v(kin) val=$&half fall=1 targ v(kb110) val=$&half fall=1
let delay = 1e12*t_kb110fall
echo "sky130_fd_sc_hd__a21o_1 arc kb110 fall: $&delay ps"
if delay gt kit_worst
  let kit_worst = delay
  set kit_at = kb110fall
end
meas tran low_fab min v(fab) from=1.6021n to=5.6021n
meas tran x0_fab find v(fab) at=1.8521n
meas tran x1_fab find v(fab) at=2.1021n
meas tran x2_fab find v(fab) at=2.6021n
meas tran x3_fab find v(fab) at=5.6021n
let l0 = x0_fab/vdd
let l1 = x1_fab/vdd
let l2 = x2_fab/vdd
let l3 = x3_fab/vdd
let lowest = low_fab/vdd
echo "fight, stack A B: X after CLK falls (of VDD) 0.25 ns $&l0, 0.5 ns $&l1, 1 ns $&l2, 4 ns $&l3; lowest $&lowest"
meas tran low_fab_noclear min v(fab_noclear) from=1.6021n to=5.6021n
meas tran x0_fab_noclear find v(fab_noclear) at=1.8521n
meas tran x1_fab_noclear find v(fab_noclear) at=2.1021n
meas tran x2_fab_noclear find v(fab_noclear) at=2.6021n
meas tran x3_fab_noclear find v(fab_noclear) at=5.6021n
let l0 = x0_fab_noclear/vdd
let l1 = x1_fab_noclear/vdd
let l2 = x2_fab_noclear/vdd
let l3 = x3_fab_noclear/vdd
let lowest = low_fab_noclear/vdd
echo "fight, stack A B, no clock-bar nfet: X after CLK falls (of VDD) 0.25 ns $&l0, 0.5 ns $&l1, 1 ns $&l2, 4 ns $&l3; lowest $&lowest"
meas tran low_fc min v(fc) from=1.6021n to=5.6021n
meas tran x0_fc find v(fc) at=1.8521n
meas tran x1_fc find v(fc) at=2.1021n
meas tran x2_fc find v(fc) at=2.6021n
meas tran x3_fc find v(fc) at=5.6021n
let l0 = x0_fc/vdd
let l1 = x1_fc/vdd
let l2 = x2_fc/vdd
let l3 = x3_fc/vdd
let lowest = low_fc/vdd
echo "fight, stack C: X after CLK falls (of VDD) 0.25 ns $&l0, 0.5 ns $&l1, 1 ns $&l2, 4 ns $&l3; lowest $&lowest"
meas tran low_fc_noclear min v(fc_noclear) from=1.6021n to=5.6021n
meas tran x0_fc_noclear find v(fc_noclear) at=1.8521n
meas tran x1_fc_noclear find v(fc_noclear) at=2.1021n
meas tran x2_fc_noclear find v(fc_noclear) at=2.6021n
meas tran x3_fc_noclear find v(fc_noclear) at=5.6021n
let l0 = x0_fc_noclear/vdd
let l1 = x1_fc_noclear/vdd
let l2 = x2_fc_noclear/vdd
let l3 = x3_fc_noclear/vdd
let lowest = low_fc_noclear/vdd
echo "fight, stack C, no clock-bar nfet: X after CLK falls (of VDD) 0.25 ns $&l0, 0.5 ns $&l1, 1 ns $&l2, 4 ns $&l3; lowest $&lowest"
let ratio = data_worst/kit_worst
echo "largest skew $&skew_worst % in state $skew_at, largest keeper slowdown $&slow_worst % in state $slow_at"
echo "slowest data arc $&data_worst ps ($data_at: pin, then the other inputs), slowest a21o_1 arc $&kit_worst ps ($kit_at), ratio $&ratio"
.endc
