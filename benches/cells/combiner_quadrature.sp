four combiners and swing amplifiers on a twelve-phase ring stand-in, spacing and duty at 1.0 GHz
.include corner.spice

.param ring_high={vdd-0.05} ring_low=0.05 node_res=8k node_cap=50f
.param ring_rate=333.33meg
.param tring={1/ring_rate}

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

.subckt stage a b c ph vdd vss load_vdd
xcomb a b c y vdd vss combiner
xwire y vss cparasitic c=5f
xamp y ph vdd vss swing_amplifier
xload ph load_vdd vss phase_load
.ends

vdd vdd 0 {vdd}
vdut dut 0 {vdd}
vhigh high 0 {ring_high}
vlow low 0 {ring_low}

* twelve ring phases
v000 p000 0 pulse(0 {vdd} {0*tring/12} 50p 50p {tring/2-50p} {tring})
v030 p030 0 pulse(0 {vdd} {1*tring/12} 50p 50p {tring/2-50p} {tring})
v060 p060 0 pulse(0 {vdd} {2*tring/12} 50p 50p {tring/2-50p} {tring})
v090 p090 0 pulse(0 {vdd} {3*tring/12} 50p 50p {tring/2-50p} {tring})
v120 p120 0 pulse(0 {vdd} {4*tring/12} 50p 50p {tring/2-50p} {tring})
v150 p150 0 pulse(0 {vdd} {5*tring/12} 50p 50p {tring/2-50p} {tring})
v180 p180 0 pulse(0 {vdd} {6*tring/12} 50p 50p {tring/2-50p} {tring})
v210 p210 0 pulse(0 {vdd} {7*tring/12} 50p 50p {tring/2-50p} {tring})
v240 p240 0 pulse(0 {vdd} {8*tring/12} 50p 50p {tring/2-50p} {tring})
v270 p270 0 pulse(0 {vdd} {9*tring/12} 50p 50p {tring/2-50p} {tring})
v300 p300 0 pulse(0 {vdd} {10*tring/12} 50p 50p {tring/2-50p} {tring})
v330 p330 0 pulse(0 {vdd} {11*tring/12} 50p 50p {tring/2-50p} {tring})
xn000 p000 n000 high low 0 ring_node
xn030 p030 n030 high low 0 ring_node
xn060 p060 n060 high low 0 ring_node
xn090 p090 n090 high low 0 ring_node
xn120 p120 n120 high low 0 ring_node
xn150 p150 n150 high low 0 ring_node
xn180 p180 n180 high low 0 ring_node
xn210 p210 n210 high low 0 ring_node
xn240 p240 n240 high low 0 ring_node
xn270 p270 n270 high low 0 ring_node
xn300 p300 n300 high low 0 ring_node
xn330 p330 n330 high low 0 ring_node

xs0 n000 n120 n240 ph0 dut 0 vdd stage
xs90 n030 n150 n270 ph90 dut 0 vdd stage
xs180 n060 n180 n300 ph180 dut 0 vdd stage
xs270 n090 n210 n330 ph270 dut 0 vdd stage

.control
tran 10p 40n
meas tran supply avg v(vdd) from=0 to=1n
let half = supply/2
meas tran r0 when v(ph0)=$&half rise=1 td=30n
meas tran r90 when v(ph90)=$&half rise=1 td=r0
meas tran r180 when v(ph180)=$&half rise=1 td=r0
meas tran r270 when v(ph270)=$&half rise=1 td=r0
meas tran r0b when v(ph0)=$&half rise=2 td=30n
meas tran r0f when v(ph0)=$&half rise=6 td=30n
meas tran f0 when v(ph0)=$&half fall=1 td=r0
meas tran f90 when v(ph90)=$&half fall=1 td=r90
meas tran f180 when v(ph180)=$&half fall=1 td=r180
meas tran f270 when v(ph270)=$&half fall=1 td=r270
meas tran dut_current avg i(vdut) from=30n to=40n

let period = (r0f - r0)/5
let f_ghz = 1e-9/period
let spacing_01_deg = 360*(r90 - r0)/period
let spacing_12_deg = 360*(r180 - r90)/period
let spacing_23_deg = 360*(r270 - r180)/period
let spacing_30_deg = 360*(r0b - r270)/period
let e1 = abs(spacing_01_deg - 90)
let e2 = abs(spacing_12_deg - 90)
let e3 = abs(spacing_23_deg - 90)
let e4 = abs(spacing_30_deg - 90)
let phase_error_deg = e1
if e2 > phase_error_deg
  let phase_error_deg = e2
end
if e3 > phase_error_deg
  let phase_error_deg = e3
end
if e4 > phase_error_deg
  let phase_error_deg = e4
end
let duty0_pct = 100*(f0 - r0)/period
let duty90_pct = 100*(f90 - r90)/period
let duty180_pct = 100*(f180 - r180)/period
let duty270_pct = 100*(f270 - r270)/period
let comb_amp_power_mw = -1e3*supply*dut_current
echo "f_ghz = $&f_ghz"
echo "spacing_01_deg = $&spacing_01_deg"
echo "spacing_12_deg = $&spacing_12_deg"
echo "spacing_23_deg = $&spacing_23_deg"
echo "spacing_30_deg = $&spacing_30_deg"
echo "phase_error_deg = $&phase_error_deg"
echo "duty0_pct = $&duty0_pct"
echo "duty90_pct = $&duty90_pct"
echo "duty180_pct = $&duty180_pct"
echo "duty270_pct = $&duty270_pct"
echo "comb_amp_power_mw = $&comb_amp_power_mw"
.endc
.end
