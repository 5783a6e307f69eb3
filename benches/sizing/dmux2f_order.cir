* stack order of windo_dmux2f_1: the cell (data next to dyn) beside a copy with the select next to dyn
.include benches/stimulus.cir
.include cdl/windo_dmux2f_1.cdl

.SUBCKT dmux2f_select_top A0 A1 S SN CLK FCLK VGND VNB VPB VPWR X
XPRECHARGE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15 ad=0.2619 as=0.2619 pd=2.48 ps=2.48
XS dyn S s1 VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1836 as=0.1836 pd=1.9 ps=1.9
XA1 s1 A1 foot VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1836 as=0.1836 pd=1.9 ps=1.9
XSN dyn SN s2 VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1836 as=0.1836 pd=1.9 ps=1.9
XA0 s2 A0 foot VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1836 as=0.1836 pd=1.9 ps=1.9
XFOOTER foot FCLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1836 as=0.1836 pd=1.9 ps=1.9
XFOOTER_F2 foot FCLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1836 as=0.1836 pd=1.9 ps=1.9
XOUTP X dyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15 ad=0.2619 as=0.2619 pd=2.48 ps=2.48
XOUTN X dyn VGND VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1836 as=0.1836 pd=1.9 ps=1.9
XFEEDBACKP fb dyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XFEEDBACKN fb dyn VGND VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1836 as=0.1836 pd=1.9 ps=1.9
XKEEPER dyn fb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ENDS

vpwr vpwr 0 {vdd}
vhigh high 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n {ramp} {ramp} 2n 4n)

* select rising 0.7 ns after CLK, as a later stage drives it
vlate late 0 pulse(0 {vdd} 1.7n {ramp} {ramp} 2n 4n)

* history: SN evaluates with A1 high, A1 falls in precharge, then S evaluates with A1 low
vsn_hist sn_hist 0 pwl(0 0 1.2n 0 {1.2n + ramp} {vdd} 3.3n {vdd} {3.3n + ramp} 0)
va1_hist a1_hist 0 pwl(0 {vdd} 3.5n {vdd} {3.5n + ramp} 0)
vs_hist s_hist 0 pwl(0 0 5.2n 0 {5.2n + ramp} {vdd} 7.3n {vdd} {7.3n + ramp} 0)

* bench pair: S and A1 evaluate, fall with CLK, then A1 alone or S alone rises in the next evaluation
vprev prev 0 pwl(0 0 1.2n 0 {1.2n + ramp} {vdd} 3.2n {vdd} {3.2n + ramp} 0)
vprev_now prev_now 0 pwl(0 0 1.2n 0 {1.2n + ramp} {vdd} 3.2n {vdd} {3.2n + ramp} 0 5.2n 0 {5.2n + ramp} {vdd} 7.3n {vdd} {7.3n + ramp} 0)

* ports A0 A1 S SN CLK FCLK VGND VNB VPB VPWR X
xd_clk0 0 high high 0 clk clk 0 0 vpwr vpwr d_clk0 windo_dmux2f_1
xd_clk1 high high high 0 clk clk 0 0 vpwr vpwr d_clk1 windo_dmux2f_1
xd_sel0 0 high late 0 clk clk 0 0 vpwr vpwr d_sel0 windo_dmux2f_1
xd_sel1 high high late 0 clk clk 0 0 vpwr vpwr d_sel1 windo_dmux2f_1
xd_data 0 late high 0 clk clk 0 0 vpwr vpwr d_data windo_dmux2f_1
xd_hist 0 a1_hist s_hist sn_hist clk clk 0 0 vpwr vpwr d_hist windo_dmux2f_1
xd_pair_a1 0 prev_now prev 0 clk clk 0 0 vpwr vpwr d_pair_a1 windo_dmux2f_1
xd_pair_s 0 prev prev_now 0 clk clk 0 0 vpwr vpwr d_pair_s windo_dmux2f_1
xs_clk0 0 high high 0 clk clk 0 0 vpwr vpwr s_clk0 dmux2f_select_top
xs_clk1 high high high 0 clk clk 0 0 vpwr vpwr s_clk1 dmux2f_select_top
xs_sel0 0 high late 0 clk clk 0 0 vpwr vpwr s_sel0 dmux2f_select_top
xs_sel1 high high late 0 clk clk 0 0 vpwr vpwr s_sel1 dmux2f_select_top
xs_data 0 late high 0 clk clk 0 0 vpwr vpwr s_data dmux2f_select_top
xs_hist 0 a1_hist s_hist sn_hist clk clk 0 0 vpwr vpwr s_hist dmux2f_select_top
xs_pair_a1 0 prev_now prev 0 clk clk 0 0 vpwr vpwr s_pair_a1 dmux2f_select_top
xs_pair_s 0 prev prev_now 0 clk clk 0 0 vpwr vpwr s_pair_s dmux2f_select_top
cd1 d_clk0 0 5.48f
cd2 d_clk1 0 5.48f
cd3 d_sel0 0 5.48f
cd4 d_sel1 0 5.48f
cd5 d_data 0 5.48f
cd6 d_hist 0 5.48f
cd7 d_pair_a1 0 5.48f
cd8 d_pair_s 0 5.48f
cs1 s_clk0 0 5.48f
cs2 s_clk1 0 5.48f
cs3 s_sel0 0 5.48f
cs4 s_sel1 0 5.48f
cs5 s_data 0 5.48f
cs6 s_hist 0 5.48f
cs7 s_pair_a1 0 5.48f
cs8 s_pair_s 0 5.48f

.control
let half = vdd/2
tran 1p 8n
foreach v d s
  meas tran {$v}_eval0 trig v(clk) val=$&half rise=1 targ v({$v}_clk0) val=$&half rise=1
  meas tran {$v}_eval1 trig v(clk) val=$&half rise=1 targ v({$v}_clk1) val=$&half rise=1
  meas tran {$v}_pre0 trig v(clk) val=$&half fall=1 targ v({$v}_clk0) val=$&half fall=1
  meas tran {$v}_pre1 trig v(clk) val=$&half fall=1 targ v({$v}_clk1) val=$&half fall=1
  meas tran {$v}_sel0 trig v(late) val=$&half rise=1 targ v({$v}_sel0) val=$&half rise=1
  meas tran {$v}_sel1 trig v(late) val=$&half rise=1 targ v({$v}_sel1) val=$&half rise=1
  meas tran {$v}_data trig v(late) val=$&half rise=1 targ v({$v}_data) val=$&half rise=1
  meas tran {$v}_hist min v(x{$v}_hist.dyn) from=5n to=7n
  meas tran {$v}_pair_a1 min v(x{$v}_pair_a1.dyn) from=5n to=7n
  meas tran {$v}_pair_s min v(x{$v}_pair_s.dyn) from=5n to=7n
end
.endc
