* written by python3 benches/write_decks.py; edit the script, not this file
.include benches/stimulus.cir
.include cdl/windo_dand2f_1.cdl

vpwr vpwr 0 {vdd}

* output gate threshold
xth 0 0 vpwr 0 0 0 vpwr vpwr th_out windo_dand2f_1
vth xth.dyn 0 0

* keeper noise
vnclk nclk 0 pwl(0 0 1n 0 {1n + ramp} {vdd})
vnoise noise 0 {0.4*vdd}
xnoise noise noise nclk nclk 0 0 vpwr vpwr noise_out windo_dand2f_1
cnoise noise_out 0 5.48f

* charge sharing, one previous and one present cycle per pair
vsclk sclk 0 pulse(0 {vdd} 2.0000n {ramp} {ramp} {2n - ramp} 4.0000n)
vsa share_a 0 pwl(0.0000n 0 0.5000n 0 0.7042n {vdd} 4.0000n {vdd} 4.2042n 0 8.5000n 0 8.7042n {vdd} 12.0000n {vdd} 12.2042n 0 16.5000n 0 16.7042n {vdd} 20.0000n {vdd} 20.2042n 0 22.2042n 0 22.4083n {vdd} 24.0000n {vdd} 24.2042n 0)
vsb share_b 0 pwl(0.0000n 0 0.5000n 0 0.7042n {vdd} 4.0000n {vdd} 4.2042n 0 8.5000n 0 8.7042n {vdd} 12.0000n {vdd} 12.2042n 0 14.2042n 0 14.4083n {vdd} 16.0000n {vdd} 16.2042n 0 16.5000n 0 16.7042n {vdd} 20.0000n {vdd} 20.2042n 0)
xshare share_a share_b sclk sclk 0 0 vpwr vpwr share_out windo_dand2f_1
cshare share_out 0 5.48f

* precharge hold, one legal low-phase state per cycle
vpclk pclk 0 pwl(0.0000n 0 2.0000n 0 2.2042n {vdd} 4.0000n {vdd} 4.2042n 0 9.0000n 0 9.2042n {vdd} 11.0000n {vdd} 11.2042n 0 16.0000n 0 16.2042n {vdd} 18.0000n {vdd} 18.2042n 0 23.0000n 0 23.2042n {vdd} 25.0000n {vdd} 25.2042n 0 30.0000n 0 30.2042n {vdd} 32.0000n {vdd} 32.2042n 0 37.0000n 0 37.2042n {vdd} 39.0000n {vdd} 39.2042n 0 44.0000n 0 44.2042n {vdd} 46.0000n {vdd} 46.2042n 0)
vpfclk pfclk 0 pwl(0.0000n 0 2.0000n 0 2.2042n {vdd} 4.0000n {vdd} 4.2042n 0 9.0000n 0 9.2042n {vdd} 11.0000n {vdd} 11.2042n 0 16.0000n 0 16.2042n {vdd} 18.0000n {vdd} 18.2042n 0 23.0000n 0 23.2042n {vdd} 25.0000n {vdd} 25.2042n 0 30.0000n 0 30.2042n {vdd} 32.0000n {vdd} 32.2042n 0 33.6000n 0 33.8042n {vdd} 36.2000n {vdd} 36.4042n 0 37.0000n 0 37.2042n {vdd} 39.0000n {vdd} 39.2042n 0 40.6000n 0 40.8042n {vdd} 43.2000n {vdd} 43.4042n 0 44.0000n 0 44.2042n {vdd} 46.0000n {vdd} 46.2042n 0 47.6000n 0 47.8042n {vdd} 50.2000n {vdd} 50.4042n 0)
vpa hold_a 0 pwl(0.0000n {vdd} 5.2000n {vdd} 5.4042n 0 8.5000n 0 8.7042n {vdd} 12.2000n {vdd} 12.4042n 0 15.5000n 0 15.7042n {vdd} 33.2000n {vdd} 33.4042n 0 36.5000n 0 36.7042n {vdd} 40.2000n {vdd} 40.4042n 0 43.5000n 0 43.7042n {vdd})
vpb hold_b 0 pwl(0.0000n {vdd} 5.2000n {vdd} 5.4042n 0 8.5000n 0 8.7042n {vdd} 19.2000n {vdd} 19.4042n 0 22.5000n 0 22.7042n {vdd} 33.2000n {vdd} 33.4042n 0 36.5000n 0 36.7042n {vdd} 47.2000n {vdd} 47.4042n 0 50.5000n 0 50.7042n {vdd})
xhold hold_a hold_b pclk pfclk 0 0 vpwr vpwr hold_out windo_dand2f_1
chold hold_out 0 5.48f

.control
let top = vdd
dc vth 0 $&top 1m
meas dc threshold when v(th_out)=v(xth.dyn)
tran 5p 52.0000n
let vm = dc1.threshold

* keeper noise
meas tran noise_low min v(xnoise.dyn) from=1n to=26n
let noise_margin = 1000*(noise_low - vm)

* charge sharing
compose previous values 11 11 11
compose present values 0 1 10
let share_low = 10
let share_pair = 0
let k = 0
while k lt 3
  let from = 2e-09 + (2*k + 1)*4e-09
  let to = from + 2e-9
  meas tran low0 min v(xshare.dyn) from=$&from to=$&to
  let lowest = low0
  if lowest lt share_low
    let share_low = lowest
    let share_pair = k
  end
  let k = k + 1
end
let share_margin = 1000*(share_low - vm)
let share_previous = previous[share_pair]
let share_present = present[share_pair]

* precharge hold
compose held values 0 1 10 11 0 1 10
compose footer values 0 0 0 0 1 1 1
let hold_high = 0
let hold_state = 0
let k = 0
while k lt 7
  let from = 2e-09 + k*7e-09 + 3e-9
  let to = from + 3.95e-9
  meas tran peak max v(hold_out) from=$&from to=$&to
  if peak gt hold_high
    let hold_high = peak
    let hold_state = k
  end
  let k = k + 1
end
let hold_limit = 0.1*vdd
let hold_inputs = held[hold_state]
let hold_footer = footer[hold_state]

echo "output gate threshold $&vm V"
echo "keeper noise: lowest dynamic node $&noise_low V, margin $&noise_margin mV"
echo "charge sharing: lowest dynamic node $&share_low V, margin $&share_margin mV, previous AB = $&share_previous, present AB = $&share_present"
echo "precharge hold: highest X $&hold_high V (limit $&hold_limit V), AB = $&hold_inputs, FCLK = $&hold_footer"
.endc
