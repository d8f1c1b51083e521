prescaler ratio, power and input load at 1.02 GHz, and its ratio at 2 GHz
.include corner.spice

.param tper=980p

* supplies
vdd vdd 0 {vdd}
vpre vpre 0 {vdd}
vss vss 0 0

* input clock through a kit inverter, with a sense source for the input charge
vclk clk 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
xdrive drive clk vdd vss sg13g2_inv_2
vsense drive in 0

xdut in out s1 s2 s3 vpre vss prescaler

* the logic's flip-flops as loads, clocked by mon_clk and sampling the state bits
xload q qn out vdd vdd vdd vss sg13g2_dfrbp_1
xload1 q1 qn1 clk s1 vdd vdd vss sg13g2_dfrbp_1
xload2 q2 qn2 clk s2 vdd vdd vss sg13g2_dfrbp_1
xload3 q3 qn3 clk s3 vdd vdd vss sg13g2_dfrbp_1

.control
* The dynamic nodes have no dc solution, so every run starts from uic.
tran 10p 100p uic
let vhalf = v(vdd)[0]/2
set vth = "$&vhalf"
let vsupply = v(vdd)[0]
set vsup = "$&vsupply"

* 1.02 GHz
tran 20p 64n uic
meas tran edge_a when v(out)=$vth rise=3
meas tran edge_b when v(out)=$vth rise=7
let ratio = (edge_b - edge_a)/4/980p
echo ratio = $&ratio
meas tran current avg i(vpre) from=$&edge_a to=$&edge_b
let power = -current*$vsup*1e3
echo prescaler_power_mw = $&power
meas tran in_edge when v(in)=$vth rise=20
let from = in_edge - 0.25n
let to = in_edge + 0.25n
meas tran charge integ i(vsense) from=$&from to=$&to
let cap = charge/$vsup*1e15
echo in_cap_ff = $&cap

* 2 GHz
alterparam tper = 500p
reset
tran 10p 34n uic
meas tran edge_a when v(out)=$vth rise=3
meas tran edge_b when v(out)=$vth rise=7
let ratio = (edge_b - edge_a)/4/500p
echo ratio_2ghz = $&ratio
.endc

.end
