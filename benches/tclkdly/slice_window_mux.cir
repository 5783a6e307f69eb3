* written by python3 benches/tclkdly/slice.py write; edit the script, not this file
.include benches/stimulus.cir
.param ctrl1=1 ctrl2=0
.include cdl/windo_dand2f_1.cdl
.include cdl/windo_cdlao22_1.cdl
.include benches/tclkdly/standins.cir
.include cdl/windo_tclkmux2_1.cdl
.include cdl/windo_tclkdly_1.cdl

vpwr vpwr 0 {vdd}
vctrl1 ctrl1 0 {ctrl1*vdd}
* mode 10, then mode 11 from cycle 3
vctrl2 ctrl2 0 pwl(0 0 6n 0 6.1n {vdd})
vclkin clkin 0 pulse(0 {vdd} 1e-09 {ramp} {ramp} {1.5e-09 - ramp} 3e-09)

* precharge clock, multiplexer, delay line, footer buffers
xclkbuf clkin 0 0 vpwr vpwr clk windo_clkbuf_4
cclk clk 0 15f
xmux ctrl1 ctrl2 clk tap1 tap2 0 0 vpwr vpwr dly ft1m ft2m windo_tclkmux2_1
xdly dly 0 0 vpwr vpwr tap1 tap2 windo_tclkdly_1
cdly dly 0 2f
ctap1 tap1 0 2f
ctap2 tap2 0 2f
cft1m ft1m 0 1f
cft2m ft2m 0 1f
xft1 ft1m 0 0 vpwr vpwr ft1 windo_clkbuf_4
xft2 ft2m 0 0 vpwr vpwr ft2 windo_clkbuf_4
cft1 ft1 0 8f
cft2 ft2 0 5f

* inputs change 300 ps after CLK falls
va0 a0 0 pwl(0n {1*vdd})
va1 a1 0 pwl(0n {1*vdd})
va2 a2 0 pwl(0n {1*vdd})
va3 a3 0 pwl(0n {1*vdd})
vb0 b0 0 pwl(0n {0*vdd})
vb1 b1 0 pwl(0n {0*vdd})
vb2 b2 0 pwl(0n {0*vdd})
vb3 b3 0 pwl(0n {0*vdd})
vci ci 0 pwl(0n {0*vdd})
vci_n ci_n 0 pwl(0n {1*vdd})
vs0_0 s0_0 0 pwl(0n {1*vdd})
vs0_1 s0_1 0 pwl(0n {1*vdd})
vs0_2 s0_2 0 pwl(0n {1*vdd})
vs0_3 s0_3 0 pwl(0n {1*vdd})
vs1_0 s1_0 0 pwl(0n {0*vdd})
vs1_1 s1_1 0 pwl(0n {0*vdd})
vs1_2 s1_2 0 pwl(0n {0*vdd})
vs1_3 s1_3 0 pwl(0n {0*vdd})

* stage 1
xg0 a0 b0 clk clk 0 0 vpwr vpwr g0 windo_dand2f_1
xp0 a0 b0 clk clk 0 0 vpwr vpwr p0 windo_dor2f_1
xg1 a1 b1 clk clk 0 0 vpwr vpwr g1 windo_dand2f_1
xp1 a1 b1 clk clk 0 0 vpwr vpwr p1 windo_dor2f_1
xg2 a2 b2 clk clk 0 0 vpwr vpwr g2 windo_dand2f_1
xp2 a2 b2 clk clk 0 0 vpwr vpwr p2 windo_dor2f_1
xg3 a3 b3 clk clk 0 0 vpwr vpwr g3 windo_dand2f_1
xp3 a3 b3 clk clk 0 0 vpwr vpwr p3 windo_dor2f_1
xct ci ci clk clk 0 0 vpwr vpwr ct windo_dand2f_1
xcf ci_n ci_n clk clk 0 0 vpwr vpwr cf windo_dand2f_1

* stage 3
xG10 p1 g0 g1 clk ft1 0 0 vpwr vpwr G10 windo_cdlao21_1
xG32 p3 g2 g3 clk ft1 0 0 vpwr vpwr G32 windo_cdlao21_1
xP10 p1 p0 clk ft1 0 0 vpwr vpwr P10 windo_dand2f_1
xP32 p3 p2 clk ft1 0 0 vpwr vpwr P32 windo_dand2f_1
xsum0 s0_0 s1_0 ct cf clk ft1 0 0 vpwr vpwr sum0 windo_dmux2f_1
xsum1 s0_1 s1_1 ct cf clk ft1 0 0 vpwr vpwr sum1 windo_dmux2f_1
xsum2 ct s1_2 cf s0_2 clk ft1 0 0 vpwr vpwr sum2 windo_cdlao22_1
xsum3 ct s1_3 cf s0_3 clk ft1 0 0 vpwr vpwr sum3 windo_cdlao22_2

* stage 5
xG30 P32 G10 G32 clk ft2 0 0 vpwr vpwr G30 windo_cdlao21_1
xP30 P32 P10 clk ft2 0 0 vpwr vpwr P30 windo_dand2f_1

* wiring allowance and flip-flop D pins (dfxtp_1, 1.678 fF)
cw_g0 g0 0 2.5f
cw_g1 g1 0 2.5f
cw_g2 g2 0 2.5f
cw_g3 g3 0 2.5f
cw_p0 p0 0 2.5f
cw_p1 p1 0 3f
cw_p2 p2 0 2.5f
cw_p3 p3 0 3f
cw_ct ct 0 4f
cw_cf cf 0 4f
cw_G10 G10 0 2.5f
cw_G32 G32 0 2.5f
cw_P10 P10 0 2.5f
cw_P32 P32 0 3f
cw_sum0 sum0 0 4.178f
cw_sum1 sum1 0 4.178f
cw_sum2 sum2 0 4.178f
cw_sum3 sum3 0 4.178f
cw_G30 G30 0 4.178f
cw_P30 P30 0 4.178f

.control
tran 2p 1.6e-08 0 10p
linearize v(clk) v(ft1) v(ft2) v(tap1) v(tap2) v(dly) v(g0) v(g1) v(g2) v(g3) v(p0) v(p1) v(p2) v(p3) v(ct) v(cf) v(G10) v(G32) v(P10) v(P32) v(sum0) v(sum1) v(sum2) v(sum3) v(G30) v(P30)
set wr_singlescale
wrdata wave.txt v(clk) v(ft1) v(ft2) v(tap1) v(tap2) v(dly) v(g0) v(g1) v(g2) v(g3) v(p0) v(p1) v(p2) v(p3) v(ct) v(cf) v(G10) v(G32) v(P10) v(P32) v(sum0) v(sum1) v(sum2) v(sum3) v(G30) v(P30)
.endc
