output buffer into 200 fF at 1.0 GHz, edges, swing and power
.include corner.spice

.param period=1n edge=60p

vdd vdd 0 {vdd}
vdut dut 0 {vdd}
vsense sense 0 {vdd}

* kit inverter of about the amplifier output drive, with the two divider inputs
vclock clock 0 pulse(0 {vdd} 0.2n {edge} {edge} {period/2-edge} {period})
xdriver phase clock vdd 0 sg13g2_inv_4
xdivider phase 0 cparasitic c=10f
xwire phase 0 cparasitic c=5f
xbuffer phase out dut 0 output_buffer
xpad out 0 cparasitic c=200f

* input charge of a second copy, driven stiff, over one full swing
vramp ramp 0 pulse(0 {vdd} 0.2n 100p 100p {period/2-100p} {period})
xprobe ramp probe_out sense 0 output_buffer
xprobe_pad probe_out 0 cparasitic c=200f

.control
tran 10p 12n
meas tran supply avg v(vdd) from=0 to=1n
let low10 = 0.1*supply
let high90 = 0.9*supply
meas tran out_max max v(out) from=6n to=12n
meas tran out_min min v(out) from=6n to=12n
meas tran rise_start when v(out)=$&low10 rise=1 td=6n
meas tran rise_end when v(out)=$&high90 rise=1 td=rise_start
let edge_rise = rise_end - rise_start
meas tran fall_start when v(out)=$&high90 fall=1 td=6n
meas tran fall_end when v(out)=$&low10 fall=1 td=fall_start
let edge_fall = fall_end - fall_start
meas tran in_start when v(phase)=$&low10 rise=1 td=6n
meas tran in_end when v(phase)=$&high90 rise=1 td=in_start
let in_rise = in_end - in_start
meas tran dut_current avg i(vdut) from=6n to=12n
meas tran ramp_charge integ i(vramp) from=6.2n to=6.7n

let rise_ps = 1e12*edge_rise
let fall_ps = 1e12*edge_fall
let swing_v = out_max - out_min
let buffer_power_mw = -1e3*supply*dut_current
let input_cap_ff = 1e15*abs(ramp_charge)/supply
let input_rise_ps = 1e12*in_rise
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "swing_v = $&swing_v"
echo "buffer_power_mw = $&buffer_power_mw"
echo "input_cap_ff = $&input_cap_ff"
echo "input_rise_ps = $&input_rise_ps"
.endc
.end
