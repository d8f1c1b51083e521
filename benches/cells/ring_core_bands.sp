ring core frequency over the bank at mid-window control voltage
.include corner.spice

* supplies and bias
vdd vdd 0 {vdd}
vring vring 0 {vdd}
vss vss 0 0
* forty unit diodes at forty units keep vbn at the unit voltage but stiff,
* because the six tails load it with about 4 pF and kick it at start-up
ibias vdd vbn 400u
xbias vbn vbn vss vss sg13_lv_nmos w=80u l=1u ng=40
vctrl vctrl 0 {0.5*vdd}

* band code through kit buffers: band 0, 1, 32, 63 in turn
vc0 c0 0 pwl(0 0 25n 0 25.1n {vdd} 50n {vdd} 50.1n 0 95n 0 95.1n {vdd})
vc1 c1 0 pwl(0 0 95n 0 95.1n {vdd})
vc2 c2 0 pwl(0 0 95n 0 95.1n {vdd})
vc3 c3 0 pwl(0 0 95n 0 95.1n {vdd})
vc4 c4 0 pwl(0 0 95n 0 95.1n {vdd})
vc5 c5 0 pwl(0 0 50n 0 50.1n {vdd})
xd0 b0 c0 vdd vss sg13g2_buf_2
xd1 b1 c1 vdd vss sg13g2_buf_2
xd2 b2 c2 vdd vss sg13g2_buf_2
xd3 b3 c3 vdd vss sg13g2_buf_2
xd4 b4 c4 vdd vss sg13g2_buf_2
xd5 b5 c5 vdd vss sg13g2_buf_2

xring vctrl b0 b1 b2 b3 b4 b5 vbn ph000 ph030 ph060 ph090 ph120 ph150 ph180 ph210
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

* start in the 30 deg mode
.ic v(ph000)=1.05 v(ph030)=0.99 v(ph060)=0.83 v(ph090)=0.6 v(ph120)=0.38 v(ph150)=0.21
+ v(ph180)=0.15 v(ph210)=0.21 v(ph240)=0.38 v(ph270)=0.6 v(ph300)=0.83 v(ph330)=0.99

.control
tran 20p 155n

* six differential cycles in each band window
meas tran a0 when v(ph000)=v(ph180) rise=1 td=6n
meas tran z0 when v(ph000)=v(ph180) rise=7 td=6n
meas tran a1 when v(ph000)=v(ph180) rise=1 td=31n
meas tran z1 when v(ph000)=v(ph180) rise=7 td=31n
meas tran a32 when v(ph000)=v(ph180) rise=1 td=58n
meas tran z32 when v(ph000)=v(ph180) rise=7 td=58n
meas tran a63 when v(ph000)=v(ph180) rise=1 td=105n
meas tran z63 when v(ph000)=v(ph180) rise=7 td=105n
let f_band0_ghz = 6/(z0-a0)/1e9
let f_band1_ghz = 6/(z1-a1)/1e9
let f_band32_ghz = 6/(z32-a32)/1e9
let f_band63_ghz = 6/(z63-a63)/1e9
let ratio = f_band0_ghz/f_band63_ghz
let step_pct = 100*(f_band0_ghz-f_band1_ghz)/f_band0_ghz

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
echo "ring_power_mw = $&ring_power_mw"
.endc
.end
