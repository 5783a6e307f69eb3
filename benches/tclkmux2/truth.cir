* written by python3 benches/write_decks.py; edit the script, not this file
.include cdl/windo_tclkmux2_1.cdl
.include benches/tclkmux2/loads.cir

vpwr vpwr 0 {vdd}

* modes 00, 01, 10, 11 and 00 for 12 ns each, with CLK, TAP1 and TAP2 high alone and then together
vctrl1 ctrl1 0 pwl(0.0000n 0 24.0000n 0 24.2042n {vdd} 48.0000n {vdd} 48.2042n 0)
vctrl2 ctrl2 0 pwl(0.0000n 0 12.0000n 0 12.2042n {vdd} 24.0000n {vdd} 24.2042n 0 36.0000n 0 36.2042n {vdd} 48.0000n {vdd} 48.2042n 0)
vclk clk 0 pwl(0.0000n 0 2.0000n 0 2.2042n {vdd} 4.0000n {vdd} 4.2042n 0 9.5000n 0 9.7042n {vdd} 11.5000n {vdd} 11.7042n 0 14.0000n 0 14.2042n {vdd} 16.0000n {vdd} 16.2042n 0 21.5000n 0 21.7042n {vdd} 23.5000n {vdd} 23.7042n 0 26.0000n 0 26.2042n {vdd} 28.0000n {vdd} 28.2042n 0 33.5000n 0 33.7042n {vdd} 35.5000n {vdd} 35.7042n 0 38.0000n 0 38.2042n {vdd} 40.0000n {vdd} 40.2042n 0 45.5000n 0 45.7042n {vdd} 47.5000n {vdd} 47.7042n 0 50.0000n 0 50.2042n {vdd} 52.0000n {vdd} 52.2042n 0 57.5000n 0 57.7042n {vdd} 59.5000n {vdd} 59.7042n 0)
vtap1 tap1 0 pwl(0.0000n 0 4.5000n 0 4.7042n {vdd} 6.5000n {vdd} 6.7042n 0 9.5000n 0 9.7042n {vdd} 11.5000n {vdd} 11.7042n 0 16.5000n 0 16.7042n {vdd} 18.5000n {vdd} 18.7042n 0 21.5000n 0 21.7042n {vdd} 23.5000n {vdd} 23.7042n 0 28.5000n 0 28.7042n {vdd} 30.5000n {vdd} 30.7042n 0 33.5000n 0 33.7042n {vdd} 35.5000n {vdd} 35.7042n 0 40.5000n 0 40.7042n {vdd} 42.5000n {vdd} 42.7042n 0 45.5000n 0 45.7042n {vdd} 47.5000n {vdd} 47.7042n 0 52.5000n 0 52.7042n {vdd} 54.5000n {vdd} 54.7042n 0 57.5000n 0 57.7042n {vdd} 59.5000n {vdd} 59.7042n 0)
vtap2 tap2 0 pwl(0.0000n 0 7.0000n 0 7.2042n {vdd} 9.0000n {vdd} 9.2042n 0 9.5000n 0 9.7042n {vdd} 11.5000n {vdd} 11.7042n 0 19.0000n 0 19.2042n {vdd} 21.0000n {vdd} 21.2042n 0 21.5000n 0 21.7042n {vdd} 23.5000n {vdd} 23.7042n 0 31.0000n 0 31.2042n {vdd} 33.0000n {vdd} 33.2042n 0 33.5000n 0 33.7042n {vdd} 35.5000n {vdd} 35.7042n 0 43.0000n 0 43.2042n {vdd} 45.0000n {vdd} 45.2042n 0 45.5000n 0 45.7042n {vdd} 47.5000n {vdd} 47.7042n 0 55.0000n 0 55.2042n {vdd} 57.0000n {vdd} 57.2042n 0 57.5000n 0 57.7042n {vdd} 59.5000n {vdd} 59.7042n 0)

xmux ctrl1 ctrl2 clk tap1 tap2 0 0 vpwr vpwr dly ft1 ft2 windo_tclkmux2_1
xline dly vpwr line_input
cft1 ft1 0 {cbuf}
cft2 ft2 0 {cbuf}

.control
tran 1p 60n
compose sample values 1.5n 3.5n 6n 8.5n 11n 13.5n 15.5n 18n 20.5n 23n 25.5n 27.5n 30n 32.5n 35n 37.5n 39.5n 42n 44.5n 47n 49.5n 51.5n 54n 56.5n 59n
compose expect_dly values 1 1 1 1 1 1 1 1 1 1 0 1 0 0 1 0 1 0 0 1 1 1 1 1 1
compose expect_ft1 values 1 1 1 1 1 0 1 0 0 1 0 0 1 0 1 0 1 0 0 1 1 1 1 1 1
compose expect_ft2 values 1 1 1 1 1 0 1 0 0 1 0 1 0 0 1 0 0 0 1 1 1 1 1 1 1
let high = 0.9*vdd
let low = 0.1*vdd
let lowest_high = vdd
let highest_low = 0
let failures = 0
let checks = 0
let k = 0
while k lt length(sample)
  let t = sample[k]
  foreach out dly ft1 ft2
    meas tran level find v($out) at=$&t
    let want = expect_{$out}[k]
    let checks = checks + 1
    if want gt 0.5
      if level lt lowest_high
        let lowest_high = level
      end
      if level lt high
        let failures = failures + 1
        echo "fail: $out at $&t s is $&level V, expected high"
      end
    else
      if level gt highest_low
        let highest_low = level
      end
      if level gt low
        let failures = failures + 1
        echo "fail: $out at $&t s is $&level V, expected low"
      end
    end
  end
  let k = k + 1
end
echo "truth table: $&checks checks, $&failures failures, lowest high $&lowest_high V, highest low $&highest_low V (limits $&high V and $&low V)"

* held outputs while CLK, TAP1 and TAP2 toggle, modes 00 and 01
meas tran held_dly min v(dly) from=0.5n to=23.9n
meas tran held_ft1 min v(ft1) from=0.5n to=11.9n
meas tran held_ft2 min v(ft2) from=0.5n to=11.9n
echo "lowest held output: DLY $&held_dly V (modes 00 and 01), FT1 $&held_ft1 V, FT2 $&held_ft2 V (mode 00)"

* pull-up legs after CTRL1 and CTRL2 fall together at 48 ns (mode 11 to 00)
let half = vdd/2
meas tran pullup_dly trig v(ctrl1) val=$&half fall=1 targ v(dly) val=$&high rise=1 td=47.9n
meas tran pullup_ft1 trig v(ctrl1) val=$&half fall=1 targ v(ft1) val=$&high rise=1 td=47.9n
meas tran pullup_ft2 trig v(ctrl1) val=$&half fall=1 targ v(ft2) val=$&high rise=1 td=47.9n
let p1 = 1e12*pullup_dly
let p2 = 1e12*pullup_ft1
let p3 = 1e12*pullup_ft2
echo "mode 11 to 00, from the controls to 90% of vdd: DLY $&p1 ps, FT1 $&p2 ps, FT2 $&p3 ps"
.endc
