vsupply supply 0 {vdd}
xkeeper0 drain0 0 supply supply sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
vdrain0 drain0 0 0
xkeeper1 drain1 0 supply supply sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3
vdrain1 drain1 0 0
xkeeper2 drain2 0 supply supply sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
vdrain2 drain2 0 0
xkeeper3 drain3 0 supply supply sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.4
vdrain3 drain3 0 0
xkeeper4 drain4 0 supply supply sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
vdrain4 drain4 0 0
xkeeper5 drain5 0 supply supply sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
vdrain5 drain5 0 0
xkeeper6 drain6 0 supply supply sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
vdrain6 drain6 0 0

.control
op
let current = 1e6*abs(i(vdrain0))
echo "keeper w=0.42 l=0.25: saturation current $&current uA"
let current = 1e6*abs(i(vdrain1))
echo "keeper w=0.42 l=0.3: saturation current $&current uA"
let current = 1e6*abs(i(vdrain2))
echo "keeper w=0.42 l=0.35: saturation current $&current uA"
let current = 1e6*abs(i(vdrain3))
echo "keeper w=0.42 l=0.4: saturation current $&current uA"
let current = 1e6*abs(i(vdrain4))
echo "keeper w=0.42 l=0.75: saturation current $&current uA"
let current = 1e6*abs(i(vdrain5))
echo "keeper w=0.42 l=0.8: saturation current $&current uA"
let current = 1e6*abs(i(vdrain6))
echo "keeper w=0.42 l=1.0: saturation current $&current uA"
.endc
