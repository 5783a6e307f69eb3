* written by python3 benches/write_decks.py; edit the script, not this file
.include benches/stimulus.cir
.include cdl/windo_cdlao22_1.cdl

vpwr vpwr 0 {vdd}

* output gate threshold
xth 0 0 0 0 vpwr 0 0 0 vpwr vpwr th_out windo_cdlao22_1
vth xth.dyn1 0 0
vth_other xth.dyn2 0 {vdd}
xtt 0 0 0 0 vpwr 0 0 0 vpwr vpwr tt_out windo_cdlao22_1
vtt xtt.dyn1 0 0
ett xtt.dyn2 0 xtt.dyn1 0 1

* keeper noise
vnclk nclk 0 pwl(0 0 1n 0 {1n + ramp} {vdd})
vnoise noise 0 {0.4*vdd}
xnoise noise noise 0 0 nclk nclk 0 0 vpwr vpwr noise_out windo_cdlao22_1
cnoise noise_out 0 5.48f
xnoise_both noise noise noise noise nclk nclk 0 0 vpwr vpwr noise_both_out windo_cdlao22_1
cnoise_both noise_both_out 0 5.48f

* charge sharing, one previous and one present cycle per pair
vsclk sclk 0 pulse(0 {vdd} 2.0000n {ramp} {ramp} {2n - ramp} 4.0000n)
vsa share_a 0 pwl(0.0000n 0 54.2042n 0 54.4083n {vdd} 56.0000n {vdd} 56.2042n 0 62.2042n 0 62.4083n {vdd} 64.0000n {vdd} 64.2042n 0 70.2042n 0 70.4083n {vdd} 72.0000n {vdd} 72.2042n 0 126.2042n 0 126.4083n {vdd} 128.0000n {vdd} 128.2042n 0 134.2042n 0 134.4083n {vdd} 136.0000n {vdd} 136.2042n 0 142.2042n 0 142.4083n {vdd} 144.0000n {vdd} 144.2042n 0 144.5000n 0 144.7042n {vdd} 148.0000n {vdd} 148.2042n 0 152.5000n 0 152.7042n {vdd} 156.0000n {vdd} 156.2042n 0 160.5000n 0 160.7042n {vdd} 164.0000n {vdd} 164.2042n 0 168.5000n 0 168.7042n {vdd} 172.0000n {vdd} 172.2042n 0 176.5000n 0 176.7042n {vdd} 180.0000n {vdd} 180.2042n 0 184.5000n 0 184.7042n {vdd} 188.0000n {vdd} 188.2042n 0 192.5000n 0 192.7042n {vdd} 196.0000n {vdd} 196.2042n 0 198.2042n 0 198.4083n {vdd} 200.0000n {vdd} 200.2042n 0 200.5000n 0 200.7042n {vdd} 204.0000n {vdd} 204.2042n 0 206.2042n 0 206.4083n {vdd} 208.0000n {vdd} 208.2042n 0 208.5000n 0 208.7042n {vdd} 212.0000n {vdd} 212.2042n 0 214.2042n 0 214.4083n {vdd} 216.0000n {vdd} 216.2042n 0 216.5000n 0 216.7042n {vdd} 220.0000n {vdd} 220.2042n 0 224.5000n 0 224.7042n {vdd} 228.0000n {vdd} 228.2042n 0 232.5000n 0 232.7042n {vdd} 236.0000n {vdd} 236.2042n 0 240.5000n 0 240.7042n {vdd} 244.0000n {vdd} 244.2042n 0 248.5000n 0 248.7042n {vdd} 252.0000n {vdd} 252.2042n 0 256.5000n 0 256.7042n {vdd} 260.0000n {vdd} 260.2042n 0 264.5000n 0 264.7042n {vdd} 268.0000n {vdd} 268.2042n 0 270.2042n 0 270.4083n {vdd} 272.0000n {vdd} 272.2042n 0 272.5000n 0 272.7042n {vdd} 276.0000n {vdd} 276.2042n 0 278.2042n 0 278.4083n {vdd} 280.0000n {vdd} 280.2042n 0 280.5000n 0 280.7042n {vdd} 284.0000n {vdd} 284.2042n 0 286.2042n 0 286.4083n {vdd} 288.0000n {vdd} 288.2042n 0 288.5000n 0 288.7042n {vdd} 292.0000n {vdd} 292.2042n 0 296.5000n 0 296.7042n {vdd} 300.0000n {vdd} 300.2042n 0 304.5000n 0 304.7042n {vdd} 308.0000n {vdd} 308.2042n 0 312.5000n 0 312.7042n {vdd} 316.0000n {vdd} 316.2042n 0 320.5000n 0 320.7042n {vdd} 324.0000n {vdd} 324.2042n 0 328.5000n 0 328.7042n {vdd} 332.0000n {vdd} 332.2042n 0 336.5000n 0 336.7042n {vdd} 340.0000n {vdd} 340.2042n 0 342.2042n 0 342.4083n {vdd} 344.0000n {vdd} 344.2042n 0 344.5000n 0 344.7042n {vdd} 348.0000n {vdd} 348.2042n 0 350.2042n 0 350.4083n {vdd} 352.0000n {vdd} 352.2042n 0 352.5000n 0 352.7042n {vdd} 356.0000n {vdd} 356.2042n 0 358.2042n 0 358.4083n {vdd} 360.0000n {vdd} 360.2042n 0 360.5000n 0 360.7042n {vdd} 364.0000n {vdd} 364.2042n 0 368.5000n 0 368.7042n {vdd} 372.0000n {vdd} 372.2042n 0 376.5000n 0 376.7042n {vdd} 380.0000n {vdd} 380.2042n 0 384.5000n 0 384.7042n {vdd} 388.0000n {vdd} 388.2042n 0 392.5000n 0 392.7042n {vdd} 396.0000n {vdd} 396.2042n 0 400.5000n 0 400.7042n {vdd} 404.0000n {vdd} 404.2042n 0 408.5000n 0 408.7042n {vdd} 412.0000n {vdd} 412.2042n 0 414.2042n 0 414.4083n {vdd} 416.0000n {vdd} 416.2042n 0 416.5000n 0 416.7042n {vdd} 420.0000n {vdd} 420.2042n 0 422.2042n 0 422.4083n {vdd} 424.0000n {vdd} 424.2042n 0 424.5000n 0 424.7042n {vdd} 428.0000n {vdd} 428.2042n 0 430.2042n 0 430.4083n {vdd} 432.0000n {vdd} 432.2042n 0 432.5000n 0 432.7042n {vdd} 436.0000n {vdd} 436.2042n 0 440.5000n 0 440.7042n {vdd} 444.0000n {vdd} 444.2042n 0 448.5000n 0 448.7042n {vdd} 452.0000n {vdd} 452.2042n 0 456.5000n 0 456.7042n {vdd} 460.0000n {vdd} 460.2042n 0 464.5000n 0 464.7042n {vdd} 468.0000n {vdd} 468.2042n 0 472.5000n 0 472.7042n {vdd} 476.0000n {vdd} 476.2042n 0 480.5000n 0 480.7042n {vdd} 484.0000n {vdd} 484.2042n 0 486.2042n 0 486.4083n {vdd} 488.0000n {vdd} 488.2042n 0 488.5000n 0 488.7042n {vdd} 492.0000n {vdd} 492.2042n 0 494.2042n 0 494.4083n {vdd} 496.0000n {vdd} 496.2042n 0 496.5000n 0 496.7042n {vdd} 500.0000n {vdd} 500.2042n 0 502.2042n 0 502.4083n {vdd} 504.0000n {vdd} 504.2042n 0)
vsb share_b 0 pwl(0.0000n 0 30.2042n 0 30.4083n {vdd} 32.0000n {vdd} 32.2042n 0 38.2042n 0 38.4083n {vdd} 40.0000n {vdd} 40.2042n 0 46.2042n 0 46.4083n {vdd} 48.0000n {vdd} 48.2042n 0 72.5000n 0 72.7042n {vdd} 76.0000n {vdd} 76.2042n 0 80.5000n 0 80.7042n {vdd} 84.0000n {vdd} 84.2042n 0 88.5000n 0 88.7042n {vdd} 92.0000n {vdd} 92.2042n 0 96.5000n 0 96.7042n {vdd} 100.0000n {vdd} 100.2042n 0 102.2042n 0 102.4083n {vdd} 104.0000n {vdd} 104.2042n 0 104.5000n 0 104.7042n {vdd} 108.0000n {vdd} 108.2042n 0 110.2042n 0 110.4083n {vdd} 112.0000n {vdd} 112.2042n 0 112.5000n 0 112.7042n {vdd} 116.0000n {vdd} 116.2042n 0 118.2042n 0 118.4083n {vdd} 120.0000n {vdd} 120.2042n 0 120.5000n 0 120.7042n {vdd} 124.0000n {vdd} 124.2042n 0 128.5000n 0 128.7042n {vdd} 132.0000n {vdd} 132.2042n 0 136.5000n 0 136.7042n {vdd} 140.0000n {vdd} 140.2042n 0 174.2042n 0 174.4083n {vdd} 176.0000n {vdd} 176.2042n 0 182.2042n 0 182.4083n {vdd} 184.0000n {vdd} 184.2042n 0 190.2042n 0 190.4083n {vdd} 192.0000n {vdd} 192.2042n 0 216.5000n 0 216.7042n {vdd} 220.0000n {vdd} 220.2042n 0 224.5000n 0 224.7042n {vdd} 228.0000n {vdd} 228.2042n 0 232.5000n 0 232.7042n {vdd} 236.0000n {vdd} 236.2042n 0 240.5000n 0 240.7042n {vdd} 244.0000n {vdd} 244.2042n 0 246.2042n 0 246.4083n {vdd} 248.0000n {vdd} 248.2042n 0 248.5000n 0 248.7042n {vdd} 252.0000n {vdd} 252.2042n 0 254.2042n 0 254.4083n {vdd} 256.0000n {vdd} 256.2042n 0 256.5000n 0 256.7042n {vdd} 260.0000n {vdd} 260.2042n 0 262.2042n 0 262.4083n {vdd} 264.0000n {vdd} 264.2042n 0 264.5000n 0 264.7042n {vdd} 268.0000n {vdd} 268.2042n 0 272.5000n 0 272.7042n {vdd} 276.0000n {vdd} 276.2042n 0 280.5000n 0 280.7042n {vdd} 284.0000n {vdd} 284.2042n 0 288.5000n 0 288.7042n {vdd} 292.0000n {vdd} 292.2042n 0 296.5000n 0 296.7042n {vdd} 300.0000n {vdd} 300.2042n 0 304.5000n 0 304.7042n {vdd} 308.0000n {vdd} 308.2042n 0 312.5000n 0 312.7042n {vdd} 316.0000n {vdd} 316.2042n 0 318.2042n 0 318.4083n {vdd} 320.0000n {vdd} 320.2042n 0 320.5000n 0 320.7042n {vdd} 324.0000n {vdd} 324.2042n 0 326.2042n 0 326.4083n {vdd} 328.0000n {vdd} 328.2042n 0 328.5000n 0 328.7042n {vdd} 332.0000n {vdd} 332.2042n 0 334.2042n 0 334.4083n {vdd} 336.0000n {vdd} 336.2042n 0 336.5000n 0 336.7042n {vdd} 340.0000n {vdd} 340.2042n 0 344.5000n 0 344.7042n {vdd} 348.0000n {vdd} 348.2042n 0 352.5000n 0 352.7042n {vdd} 356.0000n {vdd} 356.2042n 0 360.5000n 0 360.7042n {vdd} 364.0000n {vdd} 364.2042n 0 368.5000n 0 368.7042n {vdd} 372.0000n {vdd} 372.2042n 0 376.5000n 0 376.7042n {vdd} 380.0000n {vdd} 380.2042n 0 384.5000n 0 384.7042n {vdd} 388.0000n {vdd} 388.2042n 0 390.2042n 0 390.4083n {vdd} 392.0000n {vdd} 392.2042n 0 392.5000n 0 392.7042n {vdd} 396.0000n {vdd} 396.2042n 0 398.2042n 0 398.4083n {vdd} 400.0000n {vdd} 400.2042n 0 400.5000n 0 400.7042n {vdd} 404.0000n {vdd} 404.2042n 0 406.2042n 0 406.4083n {vdd} 408.0000n {vdd} 408.2042n 0 408.5000n 0 408.7042n {vdd} 412.0000n {vdd} 412.2042n 0 416.5000n 0 416.7042n {vdd} 420.0000n {vdd} 420.2042n 0 424.5000n 0 424.7042n {vdd} 428.0000n {vdd} 428.2042n 0 432.5000n 0 432.7042n {vdd} 436.0000n {vdd} 436.2042n 0 440.5000n 0 440.7042n {vdd} 444.0000n {vdd} 444.2042n 0 448.5000n 0 448.7042n {vdd} 452.0000n {vdd} 452.2042n 0 456.5000n 0 456.7042n {vdd} 460.0000n {vdd} 460.2042n 0 462.2042n 0 462.4083n {vdd} 464.0000n {vdd} 464.2042n 0 464.5000n 0 464.7042n {vdd} 468.0000n {vdd} 468.2042n 0 470.2042n 0 470.4083n {vdd} 472.0000n {vdd} 472.2042n 0 472.5000n 0 472.7042n {vdd} 476.0000n {vdd} 476.2042n 0 478.2042n 0 478.4083n {vdd} 480.0000n {vdd} 480.2042n 0 480.5000n 0 480.7042n {vdd} 484.0000n {vdd} 484.2042n 0 488.5000n 0 488.7042n {vdd} 492.0000n {vdd} 492.2042n 0 496.5000n 0 496.7042n {vdd} 500.0000n {vdd} 500.2042n 0)
vsc share_c 0 pwl(0.0000n 0 0.5000n 0 0.7042n {vdd} 4.0000n {vdd} 4.2042n 0 8.5000n 0 8.7042n {vdd} 12.0000n {vdd} 12.2042n 0 16.5000n 0 16.7042n {vdd} 20.0000n {vdd} 20.2042n 0 22.2042n 0 22.4083n {vdd} 24.0000n {vdd} 24.2042n 0 24.5000n 0 24.7042n {vdd} 28.0000n {vdd} 28.2042n 0 32.5000n 0 32.7042n {vdd} 36.0000n {vdd} 36.2042n 0 40.5000n 0 40.7042n {vdd} 44.0000n {vdd} 44.2042n 0 46.2042n 0 46.4083n {vdd} 48.0000n {vdd} 48.2042n 0 48.5000n 0 48.7042n {vdd} 52.0000n {vdd} 52.2042n 0 56.5000n 0 56.7042n {vdd} 60.0000n {vdd} 60.2042n 0 64.5000n 0 64.7042n {vdd} 68.0000n {vdd} 68.2042n 0 70.2042n 0 70.4083n {vdd} 72.0000n {vdd} 72.2042n 0 72.5000n 0 72.7042n {vdd} 76.0000n {vdd} 76.2042n 0 80.5000n 0 80.7042n {vdd} 84.0000n {vdd} 84.2042n 0 88.5000n 0 88.7042n {vdd} 92.0000n {vdd} 92.2042n 0 94.2042n 0 94.4083n {vdd} 96.0000n {vdd} 96.2042n 0 96.5000n 0 96.7042n {vdd} 100.0000n {vdd} 100.2042n 0 104.5000n 0 104.7042n {vdd} 108.0000n {vdd} 108.2042n 0 112.5000n 0 112.7042n {vdd} 116.0000n {vdd} 116.2042n 0 118.2042n 0 118.4083n {vdd} 120.0000n {vdd} 120.2042n 0 120.5000n 0 120.7042n {vdd} 124.0000n {vdd} 124.2042n 0 128.5000n 0 128.7042n {vdd} 132.0000n {vdd} 132.2042n 0 136.5000n 0 136.7042n {vdd} 140.0000n {vdd} 140.2042n 0 142.2042n 0 142.4083n {vdd} 144.0000n {vdd} 144.2042n 0 144.5000n 0 144.7042n {vdd} 148.0000n {vdd} 148.2042n 0 152.5000n 0 152.7042n {vdd} 156.0000n {vdd} 156.2042n 0 160.5000n 0 160.7042n {vdd} 164.0000n {vdd} 164.2042n 0 166.2042n 0 166.4083n {vdd} 168.0000n {vdd} 168.2042n 0 168.5000n 0 168.7042n {vdd} 172.0000n {vdd} 172.2042n 0 176.5000n 0 176.7042n {vdd} 180.0000n {vdd} 180.2042n 0 184.5000n 0 184.7042n {vdd} 188.0000n {vdd} 188.2042n 0 190.2042n 0 190.4083n {vdd} 192.0000n {vdd} 192.2042n 0 192.5000n 0 192.7042n {vdd} 196.0000n {vdd} 196.2042n 0 200.5000n 0 200.7042n {vdd} 204.0000n {vdd} 204.2042n 0 208.5000n 0 208.7042n {vdd} 212.0000n {vdd} 212.2042n 0 214.2042n 0 214.4083n {vdd} 216.0000n {vdd} 216.2042n 0 238.2042n 0 238.4083n {vdd} 240.0000n {vdd} 240.2042n 0 262.2042n 0 262.4083n {vdd} 264.0000n {vdd} 264.2042n 0 286.2042n 0 286.4083n {vdd} 288.0000n {vdd} 288.2042n 0 310.2042n 0 310.4083n {vdd} 312.0000n {vdd} 312.2042n 0 334.2042n 0 334.4083n {vdd} 336.0000n {vdd} 336.2042n 0 358.2042n 0 358.4083n {vdd} 360.0000n {vdd} 360.2042n 0 360.5000n 0 360.7042n {vdd} 364.0000n {vdd} 364.2042n 0 368.5000n 0 368.7042n {vdd} 372.0000n {vdd} 372.2042n 0 376.5000n 0 376.7042n {vdd} 380.0000n {vdd} 380.2042n 0 382.2042n 0 382.4083n {vdd} 384.0000n {vdd} 384.2042n 0 384.5000n 0 384.7042n {vdd} 388.0000n {vdd} 388.2042n 0 392.5000n 0 392.7042n {vdd} 396.0000n {vdd} 396.2042n 0 400.5000n 0 400.7042n {vdd} 404.0000n {vdd} 404.2042n 0 406.2042n 0 406.4083n {vdd} 408.0000n {vdd} 408.2042n 0 408.5000n 0 408.7042n {vdd} 412.0000n {vdd} 412.2042n 0 416.5000n 0 416.7042n {vdd} 420.0000n {vdd} 420.2042n 0 424.5000n 0 424.7042n {vdd} 428.0000n {vdd} 428.2042n 0 430.2042n 0 430.4083n {vdd} 432.0000n {vdd} 432.2042n 0 432.5000n 0 432.7042n {vdd} 436.0000n {vdd} 436.2042n 0 440.5000n 0 440.7042n {vdd} 444.0000n {vdd} 444.2042n 0 448.5000n 0 448.7042n {vdd} 452.0000n {vdd} 452.2042n 0 454.2042n 0 454.4083n {vdd} 456.0000n {vdd} 456.2042n 0 456.5000n 0 456.7042n {vdd} 460.0000n {vdd} 460.2042n 0 464.5000n 0 464.7042n {vdd} 468.0000n {vdd} 468.2042n 0 472.5000n 0 472.7042n {vdd} 476.0000n {vdd} 476.2042n 0 478.2042n 0 478.4083n {vdd} 480.0000n {vdd} 480.2042n 0 480.5000n 0 480.7042n {vdd} 484.0000n {vdd} 484.2042n 0 488.5000n 0 488.7042n {vdd} 492.0000n {vdd} 492.2042n 0 496.5000n 0 496.7042n {vdd} 500.0000n {vdd} 500.2042n 0 502.2042n 0 502.4083n {vdd} 504.0000n {vdd} 504.2042n 0)
vsd share_d 0 pwl(0.0000n 0 0.5000n 0 0.7042n {vdd} 4.0000n {vdd} 4.2042n 0 8.5000n 0 8.7042n {vdd} 12.0000n {vdd} 12.2042n 0 14.2042n 0 14.4083n {vdd} 16.0000n {vdd} 16.2042n 0 16.5000n 0 16.7042n {vdd} 20.0000n {vdd} 20.2042n 0 24.5000n 0 24.7042n {vdd} 28.0000n {vdd} 28.2042n 0 32.5000n 0 32.7042n {vdd} 36.0000n {vdd} 36.2042n 0 38.2042n 0 38.4083n {vdd} 40.0000n {vdd} 40.2042n 0 40.5000n 0 40.7042n {vdd} 44.0000n {vdd} 44.2042n 0 48.5000n 0 48.7042n {vdd} 52.0000n {vdd} 52.2042n 0 56.5000n 0 56.7042n {vdd} 60.0000n {vdd} 60.2042n 0 62.2042n 0 62.4083n {vdd} 64.0000n {vdd} 64.2042n 0 64.5000n 0 64.7042n {vdd} 68.0000n {vdd} 68.2042n 0 72.5000n 0 72.7042n {vdd} 76.0000n {vdd} 76.2042n 0 80.5000n 0 80.7042n {vdd} 84.0000n {vdd} 84.2042n 0 86.2042n 0 86.4083n {vdd} 88.0000n {vdd} 88.2042n 0 88.5000n 0 88.7042n {vdd} 92.0000n {vdd} 92.2042n 0 96.5000n 0 96.7042n {vdd} 100.0000n {vdd} 100.2042n 0 104.5000n 0 104.7042n {vdd} 108.0000n {vdd} 108.2042n 0 110.2042n 0 110.4083n {vdd} 112.0000n {vdd} 112.2042n 0 112.5000n 0 112.7042n {vdd} 116.0000n {vdd} 116.2042n 0 120.5000n 0 120.7042n {vdd} 124.0000n {vdd} 124.2042n 0 128.5000n 0 128.7042n {vdd} 132.0000n {vdd} 132.2042n 0 134.2042n 0 134.4083n {vdd} 136.0000n {vdd} 136.2042n 0 136.5000n 0 136.7042n {vdd} 140.0000n {vdd} 140.2042n 0 144.5000n 0 144.7042n {vdd} 148.0000n {vdd} 148.2042n 0 152.5000n 0 152.7042n {vdd} 156.0000n {vdd} 156.2042n 0 158.2042n 0 158.4083n {vdd} 160.0000n {vdd} 160.2042n 0 160.5000n 0 160.7042n {vdd} 164.0000n {vdd} 164.2042n 0 168.5000n 0 168.7042n {vdd} 172.0000n {vdd} 172.2042n 0 176.5000n 0 176.7042n {vdd} 180.0000n {vdd} 180.2042n 0 182.2042n 0 182.4083n {vdd} 184.0000n {vdd} 184.2042n 0 184.5000n 0 184.7042n {vdd} 188.0000n {vdd} 188.2042n 0 192.5000n 0 192.7042n {vdd} 196.0000n {vdd} 196.2042n 0 200.5000n 0 200.7042n {vdd} 204.0000n {vdd} 204.2042n 0 206.2042n 0 206.4083n {vdd} 208.0000n {vdd} 208.2042n 0 208.5000n 0 208.7042n {vdd} 212.0000n {vdd} 212.2042n 0 230.2042n 0 230.4083n {vdd} 232.0000n {vdd} 232.2042n 0 254.2042n 0 254.4083n {vdd} 256.0000n {vdd} 256.2042n 0 278.2042n 0 278.4083n {vdd} 280.0000n {vdd} 280.2042n 0 288.5000n 0 288.7042n {vdd} 292.0000n {vdd} 292.2042n 0 296.5000n 0 296.7042n {vdd} 300.0000n {vdd} 300.2042n 0 302.2042n 0 302.4083n {vdd} 304.0000n {vdd} 304.2042n 0 304.5000n 0 304.7042n {vdd} 308.0000n {vdd} 308.2042n 0 312.5000n 0 312.7042n {vdd} 316.0000n {vdd} 316.2042n 0 320.5000n 0 320.7042n {vdd} 324.0000n {vdd} 324.2042n 0 326.2042n 0 326.4083n {vdd} 328.0000n {vdd} 328.2042n 0 328.5000n 0 328.7042n {vdd} 332.0000n {vdd} 332.2042n 0 336.5000n 0 336.7042n {vdd} 340.0000n {vdd} 340.2042n 0 344.5000n 0 344.7042n {vdd} 348.0000n {vdd} 348.2042n 0 350.2042n 0 350.4083n {vdd} 352.0000n {vdd} 352.2042n 0 352.5000n 0 352.7042n {vdd} 356.0000n {vdd} 356.2042n 0 374.2042n 0 374.4083n {vdd} 376.0000n {vdd} 376.2042n 0 398.2042n 0 398.4083n {vdd} 400.0000n {vdd} 400.2042n 0 422.2042n 0 422.4083n {vdd} 424.0000n {vdd} 424.2042n 0 432.5000n 0 432.7042n {vdd} 436.0000n {vdd} 436.2042n 0 440.5000n 0 440.7042n {vdd} 444.0000n {vdd} 444.2042n 0 446.2042n 0 446.4083n {vdd} 448.0000n {vdd} 448.2042n 0 448.5000n 0 448.7042n {vdd} 452.0000n {vdd} 452.2042n 0 456.5000n 0 456.7042n {vdd} 460.0000n {vdd} 460.2042n 0 464.5000n 0 464.7042n {vdd} 468.0000n {vdd} 468.2042n 0 470.2042n 0 470.4083n {vdd} 472.0000n {vdd} 472.2042n 0 472.5000n 0 472.7042n {vdd} 476.0000n {vdd} 476.2042n 0 480.5000n 0 480.7042n {vdd} 484.0000n {vdd} 484.2042n 0 488.5000n 0 488.7042n {vdd} 492.0000n {vdd} 492.2042n 0 494.2042n 0 494.4083n {vdd} 496.0000n {vdd} 496.2042n 0 496.5000n 0 496.7042n {vdd} 500.0000n {vdd} 500.2042n 0)
xshare share_a share_b share_c share_d sclk sclk 0 0 vpwr vpwr share_out windo_cdlao22_1
cshare share_out 0 5.48f

* precharge hold, one legal low-phase state per cycle
vpclk pclk 0 pwl(0.0000n 0 2.0000n 0 2.2042n {vdd} 4.0000n {vdd} 4.2042n 0 9.0000n 0 9.2042n {vdd} 11.0000n {vdd} 11.2042n 0 16.0000n 0 16.2042n {vdd} 18.0000n {vdd} 18.2042n 0 23.0000n 0 23.2042n {vdd} 25.0000n {vdd} 25.2042n 0 30.0000n 0 30.2042n {vdd} 32.0000n {vdd} 32.2042n 0 37.0000n 0 37.2042n {vdd} 39.0000n {vdd} 39.2042n 0 44.0000n 0 44.2042n {vdd} 46.0000n {vdd} 46.2042n 0 51.0000n 0 51.2042n {vdd} 53.0000n {vdd} 53.2042n 0 58.0000n 0 58.2042n {vdd} 60.0000n {vdd} 60.2042n 0 65.0000n 0 65.2042n {vdd} 67.0000n {vdd} 67.2042n 0 72.0000n 0 72.2042n {vdd} 74.0000n {vdd} 74.2042n 0 79.0000n 0 79.2042n {vdd} 81.0000n {vdd} 81.2042n 0 86.0000n 0 86.2042n {vdd} 88.0000n {vdd} 88.2042n 0 93.0000n 0 93.2042n {vdd} 95.0000n {vdd} 95.2042n 0 100.0000n 0 100.2042n {vdd} 102.0000n {vdd} 102.2042n 0 107.0000n 0 107.2042n {vdd} 109.0000n {vdd} 109.2042n 0 114.0000n 0 114.2042n {vdd} 116.0000n {vdd} 116.2042n 0 121.0000n 0 121.2042n {vdd} 123.0000n {vdd} 123.2042n 0 128.0000n 0 128.2042n {vdd} 130.0000n {vdd} 130.2042n 0 135.0000n 0 135.2042n {vdd} 137.0000n {vdd} 137.2042n 0 142.0000n 0 142.2042n {vdd} 144.0000n {vdd} 144.2042n 0 149.0000n 0 149.2042n {vdd} 151.0000n {vdd} 151.2042n 0 156.0000n 0 156.2042n {vdd} 158.0000n {vdd} 158.2042n 0 163.0000n 0 163.2042n {vdd} 165.0000n {vdd} 165.2042n 0 170.0000n 0 170.2042n {vdd} 172.0000n {vdd} 172.2042n 0)
vpfclk pfclk 0 pwl(0.0000n 0 2.0000n 0 2.2042n {vdd} 4.0000n {vdd} 4.2042n 0 9.0000n 0 9.2042n {vdd} 11.0000n {vdd} 11.2042n 0 16.0000n 0 16.2042n {vdd} 18.0000n {vdd} 18.2042n 0 23.0000n 0 23.2042n {vdd} 25.0000n {vdd} 25.2042n 0 30.0000n 0 30.2042n {vdd} 32.0000n {vdd} 32.2042n 0 37.0000n 0 37.2042n {vdd} 39.0000n {vdd} 39.2042n 0 44.0000n 0 44.2042n {vdd} 46.0000n {vdd} 46.2042n 0 51.0000n 0 51.2042n {vdd} 53.0000n {vdd} 53.2042n 0 58.0000n 0 58.2042n {vdd} 60.0000n {vdd} 60.2042n 0 65.0000n 0 65.2042n {vdd} 67.0000n {vdd} 67.2042n 0 72.0000n 0 72.2042n {vdd} 74.0000n {vdd} 74.2042n 0 79.0000n 0 79.2042n {vdd} 81.0000n {vdd} 81.2042n 0 86.0000n 0 86.2042n {vdd} 88.0000n {vdd} 88.2042n 0 93.0000n 0 93.2042n {vdd} 95.0000n {vdd} 95.2042n 0 100.0000n 0 100.2042n {vdd} 102.0000n {vdd} 102.2042n 0 107.0000n 0 107.2042n {vdd} 109.0000n {vdd} 109.2042n 0 114.0000n 0 114.2042n {vdd} 116.0000n {vdd} 116.2042n 0 117.6000n 0 117.8042n {vdd} 120.2000n {vdd} 120.4042n 0 121.0000n 0 121.2042n {vdd} 123.0000n {vdd} 123.2042n 0 124.6000n 0 124.8042n {vdd} 127.2000n {vdd} 127.4042n 0 128.0000n 0 128.2042n {vdd} 130.0000n {vdd} 130.2042n 0 131.6000n 0 131.8042n {vdd} 134.2000n {vdd} 134.4042n 0 135.0000n 0 135.2042n {vdd} 137.0000n {vdd} 137.2042n 0 138.6000n 0 138.8042n {vdd} 141.2000n {vdd} 141.4042n 0 142.0000n 0 142.2042n {vdd} 144.0000n {vdd} 144.2042n 0 145.6000n 0 145.8042n {vdd} 148.2000n {vdd} 148.4042n 0 149.0000n 0 149.2042n {vdd} 151.0000n {vdd} 151.2042n 0 152.6000n 0 152.8042n {vdd} 155.2000n {vdd} 155.4042n 0 156.0000n 0 156.2042n {vdd} 158.0000n {vdd} 158.2042n 0 159.6000n 0 159.8042n {vdd} 162.2000n {vdd} 162.4042n 0 163.0000n 0 163.2042n {vdd} 165.0000n {vdd} 165.2042n 0 166.6000n 0 166.8042n {vdd} 169.2000n {vdd} 169.4042n 0 170.0000n 0 170.2042n {vdd} 172.0000n {vdd} 172.2042n 0 173.6000n 0 173.8042n {vdd} 176.2000n {vdd} 176.4042n 0)
vpa hold_a 0 pwl(0.0000n {vdd} 5.2000n {vdd} 5.4042n 0 8.5000n 0 8.7042n {vdd} 12.2000n {vdd} 12.4042n 0 15.5000n 0 15.7042n {vdd} 19.2000n {vdd} 19.4042n 0 22.5000n 0 22.7042n {vdd} 26.2000n {vdd} 26.4042n 0 29.5000n 0 29.7042n {vdd} 33.2000n {vdd} 33.4042n 0 36.5000n 0 36.7042n {vdd} 40.2000n {vdd} 40.4042n 0 43.5000n 0 43.7042n {vdd} 47.2000n {vdd} 47.4042n 0 50.5000n 0 50.7042n {vdd} 54.2000n {vdd} 54.4042n 0 57.5000n 0 57.7042n {vdd} 117.2000n {vdd} 117.4042n 0 120.5000n 0 120.7042n {vdd} 124.2000n {vdd} 124.4042n 0 127.5000n 0 127.7042n {vdd} 131.2000n {vdd} 131.4042n 0 134.5000n 0 134.7042n {vdd} 138.2000n {vdd} 138.4042n 0 141.5000n 0 141.7042n {vdd} 145.2000n {vdd} 145.4042n 0 148.5000n 0 148.7042n {vdd} 152.2000n {vdd} 152.4042n 0 155.5000n 0 155.7042n {vdd})
vpb hold_b 0 pwl(0.0000n {vdd} 5.2000n {vdd} 5.4042n 0 8.5000n 0 8.7042n {vdd} 12.2000n {vdd} 12.4042n 0 15.5000n 0 15.7042n {vdd} 19.2000n {vdd} 19.4042n 0 22.5000n 0 22.7042n {vdd} 26.2000n {vdd} 26.4042n 0 29.5000n 0 29.7042n {vdd} 61.2000n {vdd} 61.4042n 0 64.5000n 0 64.7042n {vdd} 68.2000n {vdd} 68.4042n 0 71.5000n 0 71.7042n {vdd} 75.2000n {vdd} 75.4042n 0 78.5000n 0 78.7042n {vdd} 82.2000n {vdd} 82.4042n 0 85.5000n 0 85.7042n {vdd} 117.2000n {vdd} 117.4042n 0 120.5000n 0 120.7042n {vdd} 124.2000n {vdd} 124.4042n 0 127.5000n 0 127.7042n {vdd} 131.2000n {vdd} 131.4042n 0 134.5000n 0 134.7042n {vdd} 159.2000n {vdd} 159.4042n 0 162.5000n 0 162.7042n {vdd} 166.2000n {vdd} 166.4042n 0 169.5000n 0 169.7042n {vdd} 173.2000n {vdd} 173.4042n 0 176.5000n 0 176.7042n {vdd})
vpc hold_c 0 pwl(0.0000n {vdd} 5.2000n {vdd} 5.4042n 0 8.5000n 0 8.7042n {vdd} 12.2000n {vdd} 12.4042n 0 15.5000n 0 15.7042n {vdd} 33.2000n {vdd} 33.4042n 0 36.5000n 0 36.7042n {vdd} 40.2000n {vdd} 40.4042n 0 43.5000n 0 43.7042n {vdd} 61.2000n {vdd} 61.4042n 0 64.5000n 0 64.7042n {vdd} 68.2000n {vdd} 68.4042n 0 71.5000n 0 71.7042n {vdd} 89.2000n {vdd} 89.4042n 0 92.5000n 0 92.7042n {vdd} 96.2000n {vdd} 96.4042n 0 99.5000n 0 99.7042n {vdd} 117.2000n {vdd} 117.4042n 0 120.5000n 0 120.7042n {vdd} 124.2000n {vdd} 124.4042n 0 127.5000n 0 127.7042n {vdd} 138.2000n {vdd} 138.4042n 0 141.5000n 0 141.7042n {vdd} 145.2000n {vdd} 145.4042n 0 148.5000n 0 148.7042n {vdd} 159.2000n {vdd} 159.4042n 0 162.5000n 0 162.7042n {vdd} 166.2000n {vdd} 166.4042n 0 169.5000n 0 169.7042n {vdd})
vpd hold_d 0 pwl(0.0000n {vdd} 5.2000n {vdd} 5.4042n 0 8.5000n 0 8.7042n {vdd} 19.2000n {vdd} 19.4042n 0 22.5000n 0 22.7042n {vdd} 33.2000n {vdd} 33.4042n 0 36.5000n 0 36.7042n {vdd} 47.2000n {vdd} 47.4042n 0 50.5000n 0 50.7042n {vdd} 61.2000n {vdd} 61.4042n 0 64.5000n 0 64.7042n {vdd} 75.2000n {vdd} 75.4042n 0 78.5000n 0 78.7042n {vdd} 89.2000n {vdd} 89.4042n 0 92.5000n 0 92.7042n {vdd} 103.2000n {vdd} 103.4042n 0 106.5000n 0 106.7042n {vdd} 117.2000n {vdd} 117.4042n 0 120.5000n 0 120.7042n {vdd} 131.2000n {vdd} 131.4042n 0 134.5000n 0 134.7042n {vdd} 138.2000n {vdd} 138.4042n 0 141.5000n 0 141.7042n {vdd} 152.2000n {vdd} 152.4042n 0 155.5000n 0 155.7042n {vdd} 159.2000n {vdd} 159.4042n 0 162.5000n 0 162.7042n {vdd} 173.2000n {vdd} 173.4042n 0 176.5000n 0 176.7042n {vdd})
xhold hold_a hold_b hold_c hold_d pclk pfclk 0 0 vpwr vpwr hold_out windo_cdlao22_1
chold hold_out 0 5.48f

.control
let top = vdd
dc vth 0 $&top 1m
meas dc threshold when v(th_out)=v(xth.dyn1)
dc vtt 0 $&top 1m
meas dc threshold_tied when v(tt_out)=v(xtt.dyn1)
tran 5p 507.0000n
let vm = dc1.threshold
let vm_tied = dc2.threshold_tied

* keeper noise
meas tran noise_low min v(xnoise.dyn1) from=1n to=26n
let noise_margin = 1000*(noise_low - vm)
meas tran noise_both1 min v(xnoise_both.dyn1) from=1n to=26n
meas tran noise_both2 min v(xnoise_both.dyn2) from=1n to=26n
let noise_both = (noise_both1 + noise_both2 - abs(noise_both1 - noise_both2))/2
let noise_both_margin = 1000*(noise_both - vm_tied)

* charge sharing
compose previous values 11 11 11 11 11 11 11 11 11 111 111 111 111 111 111 111 111 111 1011 1011 1011 1011 1011 1011 1011 1011 1011 1100 1100 1100 1100 1100 1100 1100 1100 1100 1101 1101 1101 1101 1101 1101 1101 1101 1101 1110 1110 1110 1110 1110 1110 1110 1110 1110 1111 1111 1111 1111 1111 1111 1111 1111 1111
compose present values 0 1 10 100 101 110 1000 1001 1010 0 1 10 100 101 110 1000 1001 1010 0 1 10 100 101 110 1000 1001 1010 0 1 10 100 101 110 1000 1001 1010 0 1 10 100 101 110 1000 1001 1010 0 1 10 100 101 110 1000 1001 1010 0 1 10 100 101 110 1000 1001 1010
let share_low = 10
let share_pair = 0
let both_low = 10
let both_common = 10
let both_pair = 0
let both_x = 0
let k = 0
while k lt 63
  let from = 2e-09 + (2*k + 1)*4e-09
  let to = from + 2e-9
  meas tran low0 min v(xshare.dyn1) from=$&from to=$&to
  meas tran low1 min v(xshare.dyn2) from=$&from to=$&to
  let lowest = (low0 + low1 - abs(low0 - low1))/2
  meas tran peak max v(share_out) from=$&from to=$&to
  let common = (low0 + low1 + abs(low0 - low1))/2
  if common lt both_common
    let both_common = common
    let both_low = lowest
    let both_pair = k
    let both_x = peak
  end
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
compose held values 0 1 10 11 100 101 110 111 1000 1001 1010 1011 1100 1101 1110 1111 0 1 10 100 101 110 1000 1001 1010
compose footer values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1
let hold_high = 0
let hold_state = 0
let k = 0
while k lt 25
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
echo "output gate threshold, inputs tied $&vm_tied V"
echo "keeper noise: lowest dynamic node $&noise_low V, margin $&noise_margin mV"
echo "charge sharing: lowest dynamic node $&share_low V, margin $&share_margin mV, previous ABCD = $&share_previous, present ABCD = $&share_present"
let both_margin = 1000*(both_low - vm_tied)
let both_previous = previous[both_pair]
let both_present = present[both_pair]
echo "both nodes drooping: nodes at $&both_low V and $&both_common V, lower node to tied threshold $&both_margin mV, X peak $&both_x V, previous ABCD = $&both_previous, present ABCD = $&both_present (leading zeros dropped)"
echo "keeper noise, both stacks: lowest dynamic node $&noise_both V, margin to tied threshold $&noise_both_margin mV"
echo "precharge hold: highest X $&hold_high V (limit $&hold_limit V), ABCD = $&hold_inputs, FCLK = $&hold_footer"
.endc
