ring core tuning over the comparator window and control load
.include corner.spice

* supplies and bias
vdd vdd 0 {vdd}
vring vring 0 {vdd}
vss vss 0 0
xbias vbn vbn_ring vbp vvar_low vvar_high vss vdd vss bias

* the circuit is exactly symmetric, so a noiseless run needs a kick to leave
* its balanced point: 1 uA for 100 ps into one node
ikick 0 ph000 pulse(0 1u 0.5n 10p 10p 100p)

* control voltage through an rppd like the filter's last resistor: window low, mid, high, mid
vsrc vsource 0 pwl(0 {0.3*vdd} 60n {0.3*vdd} 60.2n {0.5*vdd} 100n {0.5*vdd} 100.2n {0.7*vdd}
+ 140n {0.7*vdd} 140.2n {0.5*vdd})
xr3 vsource vctrl vss rppd w=0.5u l=9u

* band code through kit buffers, band 32 then band 16 from 140 ns
vc0 c0 0 pwl(0 0)
vc1 c1 0 pwl(0 0)
vc2 c2 0 pwl(0 0)
vc3 c3 0 pwl(0 0)
vc4 c4 0 pwl(0 0 140n 0 140.1n {vdd})
vc5 c5 0 pwl(0 {vdd} 140n {vdd} 140.1n 0)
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
* middle band, six cycles a window
tran 20p 180n
let vdd_v = v(vdd)[0]
let vlo = 0.3*vdd_v
let vhi = 0.7*vdd_v
meas tran a1 when v(ph000)=v(ph180) rise=1 td=32n
meas tran z1 when v(ph000)=v(ph180) rise=7 td=32n
meas tran a2 when v(ph000)=v(ph180) rise=1 td=72n
meas tran z2 when v(ph000)=v(ph180) rise=7 td=72n
meas tran a3 when v(ph000)=v(ph180) rise=1 td=112n
meas tran z3 when v(ph000)=v(ph180) rise=7 td=112n
meas tran a4 when v(ph000)=v(ph180) rise=1 td=152n
meas tran z4 when v(ph000)=v(ph180) rise=7 td=152n
let f32_lo_ghz = 6/(z1-a1)/1e9
let f32_mid_ghz = 6/(z2-a2)/1e9
let f32_hi_ghz = 6/(z3-a3)/1e9
let f16_mid_ghz = 6/(z4-a4)/1e9
let kvco32_out_mhz_per_v = 3*1000*(f32_hi_ghz-f32_lo_ghz)/(vhi-vlo)

* control load from the charge drawn between the low and mid windows
let q = integ(-i(vsrc))
let t1 = a1
let t2 = z1
meas tran qlo avg q from=$&t1 to=$&t2
let t1 = a2
let t2 = z2
meas tran qmid avg q from=$&t1 to=$&t2
let t1 = a3
let t2 = z3
meas tran qhi avg q from=$&t1 to=$&t2
let vctrl_load_pf = 1e12*(qhi-qlo)/(vhi-vlo)
echo "f32_lo_ghz = $&f32_lo_ghz"
echo "f32_mid_ghz = $&f32_mid_ghz"
echo "f32_hi_ghz = $&f32_hi_ghz"
echo "kvco32_out_mhz_per_v = $&kvco32_out_mhz_per_v"
echo "vctrl_load_pf = $&vctrl_load_pf"

* band nearest 0.333 GHz, with the period linear in the code
let ratio16 = f32_mid_ghz/f16_mid_ghz
let offset = (32*ratio16-16)/(1-ratio16)
let code = floor((offset+32)*f32_mid_ghz/0.333-offset+0.5)
if code > 62
  let code = 62
end
if code < 0
  let code = 0
end
echo "band_333 = $&code"
let bit0 = code-2*floor(code/2)
let rest = floor(code/2)
let bit1 = rest-2*floor(rest/2)
let rest = floor(rest/2)
let bit2 = rest-2*floor(rest/2)
let rest = floor(rest/2)
let bit3 = rest-2*floor(rest/2)
let rest = floor(rest/2)
let bit4 = rest-2*floor(rest/2)
let rest = floor(rest/2)
let bit5 = rest-2*floor(rest/2)
let l0 = bit0*vdd_v
let l1 = bit1*vdd_v
let l2 = bit2*vdd_v
let l3 = bit3*vdd_v
let l4 = bit4*vdd_v
let l5 = bit5*vdd_v
* bit 0 flips at 140 ns for the neighbour band
let n0 = (1-bit0)*vdd_v
alter @vc0[pwl] = [ 0 $&l0 140n $&l0 140.1n $&n0 ]
alter @vc1[pwl] = [ 0 $&l1 ]
alter @vc2[pwl] = [ 0 $&l2 ]
alter @vc3[pwl] = [ 0 $&l3 ]
alter @vc4[pwl] = [ 0 $&l4 ]
alter @vc5[pwl] = [ 0 $&l5 ]

* band nearest 0.333 GHz
tran 20p 180n
let vdd_v = v(vdd)[0]
let vlo = 0.3*vdd_v
let vhi = 0.7*vdd_v
meas tran a1 when v(ph000)=v(ph180) rise=1 td=32n
meas tran z1 when v(ph000)=v(ph180) rise=7 td=32n
meas tran a2 when v(ph000)=v(ph180) rise=1 td=72n
meas tran z2 when v(ph000)=v(ph180) rise=7 td=72n
meas tran a3 when v(ph000)=v(ph180) rise=1 td=112n
meas tran z3 when v(ph000)=v(ph180) rise=7 td=112n
meas tran a4 when v(ph000)=v(ph180) rise=1 td=152n
meas tran z4 when v(ph000)=v(ph180) rise=7 td=152n
let f333_lo_ghz = 6/(z1-a1)/1e9
let f333_mid_ghz = 6/(z2-a2)/1e9
let f333_hi_ghz = 6/(z3-a3)/1e9
let fnext_mid_ghz = 6/(z4-a4)/1e9
let kvco_ring_mhz_per_v = 1000*(f333_hi_ghz-f333_lo_ghz)/(vhi-vlo)
let kvco_out_mhz_per_v = 3*kvco_ring_mhz_per_v
let step_period = abs(1/fnext_mid_ghz-1/f333_mid_ghz)
let swing_lsb = (1/f333_lo_ghz-1/f333_hi_ghz)/step_period
let t1 = a2
let t2 = z2
meas tran iring avg i(vring) from=$&t1 to=$&t2
let ring_power_333_mw = -1000*iring*vdd_v

echo "f333_lo_ghz = $&f333_lo_ghz"
echo "f333_mid_ghz = $&f333_mid_ghz"
echo "f333_hi_ghz = $&f333_hi_ghz"
echo "kvco_ring_mhz_per_v = $&kvco_ring_mhz_per_v"
echo "kvco_out_mhz_per_v = $&kvco_out_mhz_per_v"
echo "swing_lsb = $&swing_lsb"
echo "ring_power_333_mw = $&ring_power_333_mw"
.endc
.end
