charge pump up and down currents against vp and gain code
.include corner.spice

vsupply vdd 0 {vdd}
vdriver vddd 0 {vdd}

* bias units, stand-in for the bias cell
ibn vddd vbn 10u
xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ibp vbp 0 10u
xmbp vbp vbp vddd vddd sg13_lv_pmos w=4u l=1u ng=1 m=1

* pfd stand-in, each output from its own kit inverter
vua ua 0 pulse({vdd} 0 2n 20p 20p 1n 20n)
vuab uab 0 pulse(0 {vdd} 2n 20p 20p 1n 20n)
vda da 0 pulse({vdd} 0 2n 20p 20p 200p 20n)
vdab dab 0 pulse(0 {vdd} 2n 20p 20p 200p 20n)
xiu up ua vddd 0 sg13g2_inv_4
xiub upb uab vddd 0 sg13g2_inv_4
xid dn da vddd 0 sg13g2_inv_4
xidb dnb dab vddd 0 sg13g2_inv_4

* gain code and preset, inverted at the source
vgs0 gs0 0 0
vgs1 gs1 0 {vdd}
vgs2 gs2 0 0
vgs3 gs3 0 {vdd}
vgs4 gs4 0 0
vps ps 0 {vdd}
vpt0 preset_tap0 0 {vdd}
vpt1 preset_tap1 0 0
xig0 g0 gs0 vddd 0 sg13g2_inv_1
xig1 g1 gs1 vddd 0 sg13g2_inv_1
xig2 g2 gs2 vddd 0 sg13g2_inv_1
xig3 g3 gs3 vddd 0 sg13g2_inv_1
xig4 g4 gs4 vddd 0 sg13g2_inv_1
xips preset ps vddd 0 sg13g2_inv_1

xpump up upb dn dnb g0 g1 g2 g3 g4 preset preset_tap0 preset_tap1 vp vbn vbp vdd 0 charge_pump
vvp vp 0 0.6

.control
set wr_singlescale
let supply = @vsupply[dc]
set high = "$&supply"
let vp_low_v = 0
let vp_high_v = 2
let mismatch_max_pct = 0

* static currents, up then down, over vp at codes 0, 10 and 31
foreach code 0 10 31
  let b0 = 0
  let b1 = 0
  let b2 = 0
  let b3 = 0
  let b4 = 0
  if $code = 10
    let b1 = 1
    let b3 = 1
  end
  if $code = 31
    let b0 = 1
    let b1 = 1
    let b2 = 1
    let b3 = 1
    let b4 = 1
  end
  let level = $high*(1 - b0)
  alter vgs0 dc = $&level
  let level = $high*(1 - b1)
  alter vgs1 dc = $&level
  let level = $high*(1 - b2)
  alter vgs2 dc = $&level
  let level = $high*(1 - b3)
  alter vgs3 dc = $&level
  let level = $high*(1 - b4)
  alter vgs4 dc = $&level

  alter @vua[pulse] = [ 0 0 0 20p 20p 1n 20n ]
  alter @vuab[pulse] = [ $high $high 0 20p 20p 1n 20n ]
  alter @vda[pulse] = [ $high $high 0 20p 20p 1n 20n ]
  alter @vdab[pulse] = [ 0 0 0 20p 20p 1n 20n ]
  dc vvp 0.1 1.15 0.01
  let iupv = vvp#branch
  set upplot = $curplot

  alter @vua[pulse] = [ $high $high 0 20p 20p 1n 20n ]
  alter @vuab[pulse] = [ 0 0 0 20p 20p 1n 20n ]
  alter @vda[pulse] = [ 0 0 0 20p 20p 1n 20n ]
  alter @vdab[pulse] = [ $high $high 0 20p 20p 1n 20n ]
  dc vvp 0.1 1.15 0.01
  let iu = 1e6*{$upplot}.iupv
  let id = -1e6*vvp#branch
  let mm = 200*(iu - id)/(iu + id)
  let sweep = v(vp)
  foreach point 20 50 80
    let value = iu[$point]
    echo iup_g{$code}_v{$point}_ua = $&value
    let value = id[$point]
    echo idn_g{$code}_v{$point}_ua = $&value
    let value = mm[$point]
    echo mismatch_g{$code}_v{$point}_pct = $&value
    if abs(value) > mismatch_max_pct
      let mismatch_max_pct = abs(value)
    end
  end
  if $code = 10
    let iup_g10_ua = iu[50]
    let idn_g10_ua = id[50]
    let mismatch_g10_pct = mm[50]
  end

* compliance, mismatch within 3 % and both currents within 10 % of their value at 0.6 v
  let k = 50
  while k > 0
    if abs(mm[k - 1]) > 3 | iu[k - 1] < 0.9*iu[50] | id[k - 1] < 0.9*id[50]
      break
    end
    let k = k - 1
  end
  let low = sweep[k]
  let k = 50
  while k < length(sweep) - 1
    if abs(mm[k + 1]) > 3 | iu[k + 1] < 0.9*iu[50] | id[k + 1] < 0.9*id[50]
      break
    end
    let k = k + 1
  end
  let high_end = sweep[k]
  echo vp_low_g{$code}_v = $&low
  echo vp_high_g{$code}_v = $&high_end
  if low > vp_low_v
    let vp_low_v = low
  end
  if high_end < vp_high_v
    let vp_high_v = high_end
  end
  set keep_low = "$&vp_low_v"
  set keep_high = "$&vp_high_v"
  set keep_max = "$&mismatch_max_pct"
  if $code = 10
    set keep_up = "$&iup_g10_ua"
    set keep_dn = "$&idn_g10_ua"
    set keep_mismatch = "$&mismatch_g10_pct"
  end
  let vp_low_v = $keep_low
  let vp_high_v = $keep_high
  let mismatch_max_pct = $keep_max
end
echo iup_g10_ua = $keep_up
echo idn_g10_ua = $keep_dn
echo mismatch_g10_pct = $keep_mismatch
echo mismatch_max_pct = $keep_max
echo vp_low_v = $keep_low
echo vp_high_v = $keep_high

* margins of the comparator window, 0.3 to 0.7 of vdd, inside the compliance
let margin_low_mv = 1000*(0.3*$high - $keep_low)
let margin_high_mv = 1000*($keep_high - 0.7*$high)
echo window_margin_low_mv = $&margin_low_mv
echo window_margin_high_mv = $&margin_high_mv

* static power with both currents steered to idle, codes 31 and 10
alter @vua[pulse] = [ $high $high 0 20p 20p 1n 20n ]
alter @vuab[pulse] = [ 0 0 0 20p 20p 1n 20n ]
alter @vda[pulse] = [ $high $high 0 20p 20p 1n 20n ]
alter @vdab[pulse] = [ 0 0 0 20p 20p 1n 20n ]
op
let static_power_g31_uw = -1e6*$high*vsupply#branch
echo static_power_g31_uw = $&static_power_g31_uw
alter vgs0 dc = $high
alter vgs2 dc = $high
alter vgs4 dc = $high
op
let static_power_g10_uw = -1e6*$high*vsupply#branch
echo static_power_g10_uw = $&static_power_g10_uw

* charge per cycle at code 10, 1 ns up against 200 ps down, then 200 ps each
alter @vua[pulse] = [ $high 0 2n 20p 20p 1n 20n ]
alter @vuab[pulse] = [ 0 $high 2n 20p 20p 1n 20n ]
alter @vda[pulse] = [ $high 0 2n 20p 20p 200p 20n ]
alter @vdab[pulse] = [ 0 $high 2n 20p 20p 200p 20n ]
tran 10p 82n 0 10p
meas tran charge_pulse_c integ vvp#branch from=61n to=81n
let q_pulse_fc = 1e15*charge_pulse_c
let q_expect_fc = $keep_up*1e-9*1e9 - $keep_dn*0.2e-9*1e9
let q_pulse_error_pct = 100*(q_pulse_fc - q_expect_fc)/q_expect_fc
echo q_pulse_fc = $&q_pulse_fc
echo q_expect_fc = $&q_expect_fc
echo q_pulse_error_pct = $&q_pulse_error_pct

alter @vua[pulse] = [ $high 0 2n 20p 20p 200p 20n ]
alter @vuab[pulse] = [ 0 $high 2n 20p 20p 200p 20n ]
tran 10p 82n 0 10p
meas tran charge_zero_c integ vvp#branch from=61n to=81n
let q_zero_fc = 1e15*charge_zero_c
echo q_zero_fc = $&q_zero_fc
.endc
.end
