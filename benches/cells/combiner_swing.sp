combiner and swing amplifier, ph0 swing and duty at 0.8 and 1.0 GHz
.include corner.spice

* ring node stand-in: kit inverter, then the node's own r and c for sine-like edges
.param ring_high={vdd-0.05} ring_low=0.05 node_res=8k node_cap=50f
.param ring_slow=266.67meg ring_fast=333.33meg
.param tslow={1/ring_slow} tfast={1/ring_fast}

.subckt ring_node pulse node high low vss
xdrive drive pulse high low sg13g2_inv_1
rnode drive node {node_res}
xcap node vss cparasitic c={node_cap}
.ends

.subckt phase_load ph vdd vss
xbuffer ph buffered vdd vss output_buffer
xpad buffered vss cparasitic c=200f
xdivider ph vss cparasitic c=10f
xwire ph vss cparasitic c=5f
.ends

vdd vdd 0 {vdd}
vhigh high 0 {ring_high}
vlow low 0 {ring_low}
vslow dut_slow 0 {vdd}
vfast dut_fast 0 {vdd}

* ring phases 0, 120 and 240 at each rate
vs0 ps0 0 pulse(0 {vdd} {0*tslow/3} 50p 50p {tslow/2-50p} {tslow})
vs1 ps1 0 pulse(0 {vdd} {1*tslow/3} 50p 50p {tslow/2-50p} {tslow})
vs2 ps2 0 pulse(0 {vdd} {2*tslow/3} 50p 50p {tslow/2-50p} {tslow})
vf0 pf0 0 pulse(0 {vdd} {0*tfast/3} 50p 50p {tfast/2-50p} {tfast})
vf1 pf1 0 pulse(0 {vdd} {1*tfast/3} 50p 50p {tfast/2-50p} {tfast})
vf2 pf2 0 pulse(0 {vdd} {2*tfast/3} 50p 50p {tfast/2-50p} {tfast})
xns0 ps0 ns0 high low 0 ring_node
xns1 ps1 ns1 high low 0 ring_node
xns2 ps2 ns2 high low 0 ring_node
xnf0 pf0 nf0 high low 0 ring_node
xnf1 pf1 nf1 high low 0 ring_node
xnf2 pf2 nf2 high low 0 ring_node

* 0.8 GHz
xcs ns0 ns1 ns2 ys dut_slow 0 combiner
xws ys 0 cparasitic c=5f
xas ys phs dut_slow 0 swing_amplifier
xls phs vdd 0 phase_load

* 1.0 GHz
xcf nf0 nf1 nf2 yf dut_fast 0 combiner
xwf yf 0 cparasitic c=5f
xaf yf phf dut_fast 0 swing_amplifier
xlf phf vdd 0 phase_load

* input charge of spare copies, driven stiff, over one full swing
vprobe_supply probe_supply 0 {vdd}
vramp ramp 0 pulse(0 {vdd} 0.2n 100p 100p 1.4n 3n)
xprobe_comb ramp probe_supply 0 probe_comb probe_supply 0 combiner
xprobe_comb_wire probe_comb 0 cparasitic c=5f
vramp_amp ramp_amp 0 pulse(0 {vdd} 0.2n 100p 100p 1.4n 3n)
xprobe_amp ramp_amp probe_ph probe_supply 0 swing_amplifier
xprobe_load probe_ph probe_supply 0 phase_load

.control
tran 10p 40n
meas tran supply avg v(vdd) from=0 to=1n
let half = supply/2
let low10 = 0.1*supply
let high90 = 0.9*supply

meas tran slow_max max v(phs) from=30n to=40n
meas tran slow_min min v(phs) from=30n to=40n
meas tran slow_rise1 when v(phs)=$&half rise=1 td=30n
meas tran slow_fall1 when v(phs)=$&half fall=1 td=slow_rise1
meas tran slow_rise6 when v(phs)=$&half rise=6 td=30n
meas tran slow_current avg i(vslow) from=30n to=40n

meas tran fast_max max v(phf) from=30n to=40n
meas tran fast_min min v(phf) from=30n to=40n
meas tran comb_max max v(yf) from=30n to=40n
meas tran comb_min min v(yf) from=30n to=40n
meas tran fast_rise1 when v(phf)=$&half rise=1 td=30n
meas tran fast_fall1 when v(phf)=$&half fall=1 td=fast_rise1
meas tran fast_rise6 when v(phf)=$&half rise=6 td=30n
meas tran ramp_charge integ i(vramp) from=0.1n to=0.5n
meas tran ramp_amp_charge integ i(vramp_amp) from=0.1n to=0.5n
meas tran fast_current avg i(vfast) from=30n to=40n
meas tran rise_start when v(phf)=$&low10 rise=1 td=30n
meas tran rise_end when v(phf)=$&high90 rise=1 td=rise_start
let edge_rise = rise_end - rise_start
meas tran fall_start when v(phf)=$&high90 fall=1 td=30n
meas tran fall_end when v(phf)=$&low10 fall=1 td=fall_start
let edge_fall = fall_end - fall_start

* duty over the first of five whole cycles, period over all five
let slow_period = (slow_rise6 - slow_rise1)/5
let fast_period = (fast_rise6 - fast_rise1)/5
let f_low_ghz = 1e-9/slow_period
let swing_low_v = slow_max - slow_min
let duty_low_pct = 100*(slow_fall1 - slow_rise1)/slow_period
let f_ghz = 1e-9/fast_period
let swing_v = fast_max - fast_min
let duty_pct = 100*(fast_fall1 - fast_rise1)/fast_period
let combined_swing_v = comb_max - comb_min
let comb_amp_power_mw = -1e3*supply*fast_current
let ph_rise_ps = 1e12*edge_rise
let ph_fall_ps = 1e12*edge_fall
echo "f_low_ghz = $&f_low_ghz"
echo "swing_low_v = $&swing_low_v"
echo "duty_low_pct = $&duty_low_pct"
echo "f_ghz = $&f_ghz"
echo "swing_v = $&swing_v"
echo "duty_pct = $&duty_pct"
echo "combined_swing_v = $&combined_swing_v"
echo "comb_amp_power_mw = $&comb_amp_power_mw"
let comb_input_cap_ff = 1e15*abs(ramp_charge)/supply
let amp_input_cap_ff = 1e15*abs(ramp_amp_charge)/supply
echo "comb_input_cap_ff = $&comb_input_cap_ff"
echo "amp_input_cap_ff = $&amp_input_cap_ff"
echo "ph_rise_ps = $&ph_rise_ps"
echo "ph_fall_ps = $&ph_fall_ps"
.endc
.end
