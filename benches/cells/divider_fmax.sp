divider highest input frequency at N = 16, 17 and 20
.include corner.spice

.param tper=1n
.param pb0=0 pb1=0 pb2=0 pb3=0

* supplies
vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}
vss vss 0 0

* input clock through a kit inverter
vclk clk 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
xdrive fin clk vdd vss sg13g2_inv_2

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

* highest input frequency, searched downwards
* N = 17 goes first because the first cell's swallow path limits the speed.
set fmax = 0
foreach f 2.0 1.8 1.6 1.4 1.2
  if $fmax = 0
    set pass = 1
    foreach n 17 16 20
      if $pass = 1
        let period = 1e-9/$f
        let tstep = period/50
        let tstop = (5*$n + 6)*period
        set period = "$&period"
        alterparam tper = $period
        alterparam pb0 = 0
        alterparam pb1 = 0
        alterparam pb2 = 0
        alterparam pb3 = 0
        if $n = 17
          alterparam pb0 = 1
        end
        if $n = 20
          alterparam pb2 = 1
        end
        reset
        tran $&tstep $&tstop uic
        let high = v(fout) gt $vth
        let last = length(high) - 1
        let before = last - 1
        let step = high[1,$&last] - high[0,$&before]
        let rises = floor(mean(step gt 0.5)*length(step) + 0.5)
        if rises < 4
          set pass = 0
        else
          let first = rises - 2
          meas tran edge_a when v(fout)=$vth rise=$&first
          meas tran edge_b when v(fout)=$vth rise=$&rises
          let ratio = (edge_b - edge_a)/2/$period
          if abs(ratio - $n) > 0.01
            set pass = 0
          end
        end
      end
    end
    if $pass = 1
      set fmax = $f
    end
  end
end
echo fmax_ghz = $fmax
.endc

.end
