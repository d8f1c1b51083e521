ring core frequency over the bank at mid-window control voltage
.include corner.spice

* supplies and bias
vdd vdd 0 {vdd}
vring vring 0 {vdd}
vss vss 0 0
xbias vbn vbn_ring vbp vvar_low vvar_high vss vdd vss bias
vctrl vctrl 0 {0.5*vdd}

* the circuit is exactly symmetric, so a noiseless run needs a kick to leave
* its balanced point: 1 uA for 100 ps into one node
ikick 0 ph000 pulse(0 1u 0.5n 10p 10p 100p)

* band code through kit buffers: band 0, 1, 32, 63 in turn
vc0 c0 0 pwl(0 0 70n 0 70.1n {vdd} 95n {vdd} 95.1n 0 140n 0 140.1n {vdd})
vc1 c1 0 pwl(0 0 140n 0 140.1n {vdd})
vc2 c2 0 pwl(0 0 140n 0 140.1n {vdd})
vc3 c3 0 pwl(0 0 140n 0 140.1n {vdd})
vc4 c4 0 pwl(0 0 140n 0 140.1n {vdd})
vc5 c5 0 pwl(0 0 95n 0 95.1n {vdd})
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
tran 20p 185n

* six differential cycles in each band window
meas tran a0 when v(ph000)=v(ph180) rise=1 td=56n
meas tran z0 when v(ph000)=v(ph180) rise=7 td=56n
meas tran a1 when v(ph000)=v(ph180) rise=1 td=76n
meas tran z1 when v(ph000)=v(ph180) rise=7 td=76n
meas tran a32 when v(ph000)=v(ph180) rise=1 td=101n
meas tran z32 when v(ph000)=v(ph180) rise=7 td=101n
meas tran a63 when v(ph000)=v(ph180) rise=1 td=146n
meas tran z63 when v(ph000)=v(ph180) rise=7 td=146n
let f_band0_ghz = 6/(z0-a0)/1e9
let f_band1_ghz = 6/(z1-a1)/1e9
let f_band32_ghz = 6/(z32-a32)/1e9
let f_band63_ghz = 6/(z63-a63)/1e9
let ratio = f_band0_ghz/f_band63_ghz
let step_pct = 100*(f_band0_ghz-f_band1_ghz)/f_band0_ghz

* band 0 drift from 30 ns after the kick against 55 ns, as vbn recovers
meas tran ae when v(ph000)=v(ph180) rise=1 td=30.5n
meas tran ze when v(ph000)=v(ph180) rise=7 td=30.5n
let settle_pct = 100*abs(6/(ze-ae)/1e9-f_band0_ghz)/f_band0_ghz

* ring b lag behind ring a, expected 30 deg
let t0 = a0
meas tran p0 when v(ph030)=v(ph210) rise=1 td=$&t0
let t63 = a63
meas tran p63 when v(ph030)=v(ph210) rise=1 td=$&t63
let phase_band0_deg = 360*(p0-a0)*f_band0_ghz*1e9
let phase_band63_deg = 360*(p63-a63)*f_band63_ghz*1e9

* supply and node levels in the middle band
let t1 = a32
let t2 = z32
meas tran iring avg i(vring) from=$&t1 to=$&t2
let ring_power_mw = -1000*iring*v(vring)[0]
meas tran node_avg_v avg v(ph000) from=$&t1 to=$&t2
meas tran node_max_v max v(ph000) from=$&t1 to=$&t2
meas tran node_min_v min v(ph000) from=$&t1 to=$&t2
meas tran tail_avg_v avg v(xring.xa1.tail) from=$&t1 to=$&t2

echo "f_band0_ghz = $&f_band0_ghz"
echo "f_band1_ghz = $&f_band1_ghz"
echo "f_band32_ghz = $&f_band32_ghz"
echo "f_band63_ghz = $&f_band63_ghz"
echo "ratio = $&ratio"
echo "step_pct = $&step_pct"
echo "phase_band0_deg = $&phase_band0_deg"
echo "phase_band63_deg = $&phase_band63_deg"
echo "settle_pct = $&settle_pct"
echo "ring_power_mw = $&ring_power_mw"
.endc
.end
