ring frequency from power-up through the opening of the tail bias filter bypass
.include corner.spice

* supplies ramp from 0 V in 100 ns
vdd vdd 0 pwl(0 0 100n {vdd})
vring vring 0 pwl(0 0 100n {vdd})
vss vss 0 0
xbias vbn vbn_ring vbp vvar_low vvar_high vss vdd vss bias
vctrl vctrl 0 {0.5*vdd}
vlevel level 0 {vdd}

* a noiseless run rests on the balanced point, so three small kicks stand in
* for device noise while the bias comes up
ikick 0 ph000 pwl(0 0 150n 0 150.01n 1u 150.1n 1u 150.11n 0 250n 0 250.01n 1u 250.1n 1u 250.11n 0
+ 350n 0 350.01n 1u 350.1n 1u 350.11n 0)

* band 23, nearest 1.0 GHz at typical, through kit buffers
xd0 b0 vdd vdd vss sg13g2_buf_2
xd1 b1 vdd vdd vss sg13g2_buf_2
xd2 b2 vdd vdd vss sg13g2_buf_2
xd3 b3 vss vdd vss sg13g2_buf_2
xd4 b4 vdd vdd vss sg13g2_buf_2
xd5 b5 vss vdd vss sg13g2_buf_2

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
let half = high/2
let window = 100n
let cycles = 20
tran 40p 6u 0 40p
let diff = v(ph000)-v(ph180)
meas tran open_time when v(xbias.timer)=$&half fall=1
let open_us = open_time*1e6

* ring frequency in 100 ns windows
let times = vector(56)*window + 300n
let frequencies = times*0
let index = 0
while index < length(times)
  let begin = times[index]
  meas tran first when diff=0 rise=1 td=$&begin
  meas tran last when diff=0 rise=$&cycles td=$&begin
  let frequencies[index] = (cycles-1)/(last-first)
  let index = index + 1
end
let final = frequencies[length(frequencies)-1]
let ring_end_mhz = final/1e6
let offset_end_mv = (v(vbn_ring)[length(time)-1] - v(vbn)[length(time)-1])*1e3

* last window outside 1 % and 0.5 % of the last one
let settle_us = 0.3
let settle_half_us = 0.3
let index = 0
while index < length(times)
  if abs(frequencies[index]/final - 1) > 0.01
    let settle_us = (times[index] + window)*1e6
  end
  if abs(frequencies[index]/final - 1) > 0.005
    let settle_half_us = (times[index] + window)*1e6
  end
  let index = index + 1
end

* step across the bypass opening, one window clear of it on each side
let before = floor((open_time - 300n)/window) - 1
let after = before + 3
let step_pct = 100*(frequencies[after]/frequencies[before] - 1)

print open_us
print settle_us
print settle_half_us
print step_pct
print ring_end_mhz
print offset_end_mv
.endc
.end
