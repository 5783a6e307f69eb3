.include cdl/windo_tclkmux2_1.cdl

vpwr vpwr 0 {vdd}
vin in 0 0

* every input on the swept source, every output held 10 mV above it
x01 0 vpwr in in in 0 0 vpwr vpwr dly01 ft1_01 ft2_01 windo_tclkmux2_1
x10 vpwr 0 in in in 0 0 vpwr vpwr dly10 ft1_10 ft2_10 windo_tclkmux2_1
x11 vpwr vpwr in in in 0 0 vpwr vpwr dly11 ft1_11 ft2_11 windo_tclkmux2_1
efollow follow 0 in 0 1
vft1_01 ft1_01 follow 10m
vft2_01 ft2_01 follow 10m
vdly10 dly10 follow 10m
vft1_10 ft1_10 follow 10m
vft2_10 ft2_10 follow 10m
vdly11 dly11 follow 10m
vft1_11 ft1_11 follow 10m
vft2_11 ft2_11 follow 10m

.control
let top = vdd - 0.01
dc vin 0 $&top 5m
let mid = floor(vdd/0.01)
let last = length(v(in)) - 1
foreach path ft1_01 ft2_01 dly10 ft1_10 ft2_10 dly11 ft1_11 ft2_11
  let r = 0.01/abs(i(v$path))/1000
  let r_low = r[0]
  let r_mid = r[$&mid]
  let r_high = r[$&last]
  let r_max = vecmax(r)
  echo "on-resistance $path: $&r_low kOhm at 0 V, $&r_mid kOhm at vdd/2, $&r_high kOhm at vdd - 10 mV, largest $&r_max kOhm"
end
echo "paths: ft1_01 and ft1_11 CLK to FT1, ft2_01 and ft2_10 CLK to FT2, ft1_10 TAP1 to FT1, ft2_11 TAP2 to FT2, dly10 and dly11 CLK to DLY"
.endc
