* the worst charge-sharing case of the cell bench, written out as a deck of its own on signoff's extraction (make extract): FCLK
* follows CLK up and falls again 0.1 ns after its ramp, which ends a test window with foot at 0 V, and then B
* rises alone, or A alone, or both; the copy without the keeper line shows the droop that sharing alone leaves
.include benches/stimulus.cir
.include benches/../build/extracted/windo_dor2f_1.spice
.include benches/../build/extracted/windo_dor2f_1_nokeeper.spice

vpwr vpwr 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0)
vfclk fclk 0 pwl(0 0 1n 0 {1n + ramp} {vdd} {1.1n + ramp} {vdd} {1.1n + 2*ramp} 0)
vdata data 0 pwl(0 0 {1.1n + 2*ramp} 0 {1.1n + 3*ramp} {vdd} 3n {vdd} {3n + ramp} 0)

xb 0 data clk fclk 0 0 vpwr vpwr out_b windo_dor2f_1
cload_b out_b 0 5.48f
xa data 0 clk fclk 0 0 vpwr vpwr out_a windo_dor2f_1
cload_a out_a 0 5.48f
xab data data clk fclk 0 0 vpwr vpwr out_ab windo_dor2f_1
cload_ab out_ab 0 5.48f
xbare 0 data clk fclk 0 0 vpwr vpwr out_bare windo_dor2f_1_nokeeper
cload_bare out_bare 0 5.48f

.control
tran 1p 3n 0 10p
meas tran foot_b find v(xb.foot) at=1.5n
meas tran low_b min v(xb.dyn) from=1n to=3n
meas tran low_a min v(xa.dyn) from=1n to=3n
meas tran low_ab min v(xab.dyn) from=1n to=3n
meas tran low_bare min v(xbare.dyn) from=1n to=3n
meas tran end_bare find v(xbare.dyn) at=3n
meas tran foot_end find v(xb.foot) at=3n
echo "foot before B rises $&foot_b V, at the end $&foot_end V"
echo "lowest dyn: B alone $&low_b V, A alone $&low_a V, A and B $&low_ab V"
echo "without the keeper: lowest dyn $&low_bare V, $&end_bare V at 3 ns"
.endc
