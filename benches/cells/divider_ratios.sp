divider ratios at N = 16 to 20, power and input load at 1 GHz
.include corner.spice

.param tper=1n
.param pb0=0 pb1=0 pb2=0 pb3=0

* supplies
vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}
vss vss 0 0

* input clock through a kit inverter, with a sense source for the input charge
vclk clk 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
xdrive drive clk vdd vss sg13g2_inv_2
vsense drive fin 0

* modulus bits through kit inverters
vpn0 pn0 0 {vdd*(1-pb0)}
vpn1 pn1 0 {vdd*(1-pb1)}
vpn2 pn2 0 {vdd*(1-pb2)}
vpn3 pn3 0 {vdd*(1-pb3)}
xpb0 p0 pn0 vdd vss sg13g2_inv_1
xpb1 p1 pn1 vdd vss sg13g2_inv_1
xpb2 p2 pn2 vdd vss sg13g2_inv_1
xpb3 p3 pn3 vdd vss sg13g2_inv_1

xdut fin p0 p1 p2 p3 fout vdiv vss divider

* copy of the phase detector flip-flop's clock input and its first fanout
xload clkneg fout vdd vss sg13g2_inv_1
xfanout clkpos clkneg vdd vss sg13g2_inv_1

.control
* The dynamic nodes have no dc solution, so every run starts from uic.
tran 10p 100p uic
let vhalf = v(vdd)[0]/2
set vth = "$&vhalf"
let vsupply = v(vdd)[0]
set vsup = "$&vsupply"
set failed = 0
set delay_min = 1
set delay_max = 0

* ratios at 1 GHz
foreach n 16 17 18 19 20
  let code = $n - 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alterparam tper = 1n
  alterparam pb0 = $&bit0
  alterparam pb1 = $&bit1
  alterparam pb2 = $&bit2
  alterparam pb3 = $&bit3
  reset
  let tstop = (5*$n + 6)*1n
  tran 20p $&tstop uic
  let high = v(fout) gt $vth
  let last = length(high) - 1
  let before = last - 1
  let step = high[1,$&last] - high[0,$&before]
  let rises = floor(mean(step gt 0.5)*length(step) + 0.5)
  if rises < 4
    echo error: divider gave $&rises output edges at N = $n
    set failed = 1
  else
    let first = rises - 2
    meas tran edge_a when v(fout)=$vth rise=$&first
    meas tran edge_b when v(fout)=$vth rise=$&rises
    let ratio = (edge_b - edge_a)/2/1n
    echo ratio_$n = $&ratio
    meas tran fin_edge when v(fin)=$vth rise=10
    let delay = edge_b - fin_edge - floor((edge_b - fin_edge)/1n)*1n
    if delay < $delay_min
      set delay_min = "$&delay"
    end
    if delay > $delay_max
      set delay_max = "$&delay"
    end
    if $n = 20
      meas tran current avg i(vdiv) from=$&edge_a to=$&edge_b
      let power = -current*$vsup*1e3
      echo divider_power_mw = $&power
      let from = fin_edge - 0.25n
      let to = fin_edge + 0.25n
      meas tran charge integ i(vsense) from=$&from to=$&to
      let cap = charge/$vsup*1e15
      echo fin_cap_ff = $&cap
      let delay_ps = delay*1e12
      echo fout_delay_ps = $&delay_ps
    end
  end
end
let spread = ($delay_max - $delay_min)*1e12
echo fout_delay_spread_ps = $&spread

if $failed = 1
  echo error: divider bench failed
end
.endc

.end
