ring core start-up from a supply ramp, with no initial condition
.include corner.spice

* supplies ramp from 0 V in 100 ns
vdd vdd 0 pwl(0 0 100n {vdd})
vring vring 0 pwl(0 0 100n {vdd})
vss vss 0 0
xbias vbn vbn_ring vbp vvar_low vvar_high vss vdd vss bias
vctrl vctrl 0 {0.5*vdd}

* the circuit is exactly symmetric, so a noiseless run needs a kick to leave
* its balanced point: 1 uA for 100 ps into one node, once the bias has settled
ikick 0 ph000 pulse(0 1u 250n 10p 10p 100p)

* band code through kit buffers, set for each run below
vc0 c0 0 pwl(0 0 100n 0)
vc1 c1 0 pwl(0 0 100n 0)
vc2 c2 0 pwl(0 0 100n 0)
vc3 c3 0 pwl(0 0 100n 0)
vc4 c4 0 pwl(0 0 100n 0)
vc5 c5 0 pwl(0 0 100n 0)
vlevel level 0 {vdd}
xd0 b0 c0 vdd vss sg13g2_buf_2
xd1 b1 c1 vdd vss sg13g2_buf_2
xd2 b2 c2 vdd vss sg13g2_buf_2
xd3 b3 c3 vdd vss sg13g2_buf_2
xd4 b4 c4 vdd vss sg13g2_buf_2
xd5 b5 c5 vdd vss sg13g2_buf_2

xring vctrl b0 b1 b2 b3 b4 b5 vbn_ring vvar_low vvar_high ph000 ph030 ph060 ph090 ph120 ph150 ph180 ph210
+ ph240 ph270 ph300 ph330 vring vss ring_core

* combiner inputs
.subckt combiner_input in vdd vss
xn vss in vss vss sg13_lv_nmos w=1u l=0.13u
xp vdd in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
xl000 ph000 vdd vss combiner_input
xl030 ph030 vdd vss combiner_input
xl060 ph060 vdd vss combiner_input
xl090 ph090 vdd vss combiner_input
xl120 ph120 vdd vss combiner_input
xl150 ph150 vdd vss combiner_input
xl180 ph180 vdd vss combiner_input
xl210 ph210 vdd vss combiner_input
xl240 ph240 vdd vss combiner_input
xl270 ph270 vdd vss combiner_input
xl300 ph300 vdd vss combiner_input
xl330 ph330 vdd vss combiner_input

.control
let high = @vlevel[dc]
let mode_worst = 30
* band 0, then bits 0, 2, 4 for band 21, then the rest for band 63
foreach band 0 21 63
  if $band = 21
    alter @vc0[pwl] = [ 0 0 100n $&high ]
    alter @vc2[pwl] = [ 0 0 100n $&high ]
    alter @vc4[pwl] = [ 0 0 100n $&high ]
  end
  if $band = 63
    alter @vc1[pwl] = [ 0 0 100n $&high ]
    alter @vc3[pwl] = [ 0 0 100n $&high ]
    alter @vc5[pwl] = [ 0 0 100n $&high ]
  end
  tran 20p 300n 0 40p

  * first cycle within 10 % of the final amplitude, from the kick
  let diff = v(ph000)-v(ph180)
  let lag_b = v(ph030)-v(ph210)
  meas tran peak max diff from=285n to=300n
  let level = 0.9*peak
  meas tran full when diff=$&level rise=1 td=250n
  let start_ns = (full-250n)*1e9

  * ring b lag at the end
  meas tran a1 when diff=0 rise=1 td=280n
  meas tran a2 when diff=0 rise=2 td=280n
  let t1 = a1
  meas tran b1 when lag_b=0 rise=1 td=$&t1
  let mode_deg = 360*(b1-a1)/(a2-a1)
  let f_ghz = 1e-9/(a2-a1)
  echo "start_ns_band$band = $&start_ns"
  echo "mode_deg_band$band = $&mode_deg"
  echo "f_ghz_band$band = $&f_ghz"
  if abs(mode_deg-30) > abs(mode_worst-30)
    let mode_worst = mode_deg
  end
end
echo "mode_deg = $&mode_worst"
.endc
.end
