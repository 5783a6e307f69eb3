magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 500 20
<< metal1 >>
rect 0 -48 500 48
rect 0 496 500 592
rect 100 40 200 60
rect 100 100 300 300
rect 400 480 420 600
<< viali >>
rect 320 100 340 120
<< via1 >>
rect 350 100 380 130
<< metal2 >>
rect 0 300 100 400
<< end >>
