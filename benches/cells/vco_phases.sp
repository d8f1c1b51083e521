vco on the real ring at a middle band, output frequency, quadrature spacing and duty
.include corner.spice

.param vctrl_mid={0.5*vdd}

.subckt phase_load ph vdd vss
xbuffer ph buffered vdd vss output_buffer
xpad buffered vss cparasitic c=200f
xdivider ph vss cparasitic c=10f
.ends

vdd vdd 0 {vdd}
vdut dut 0 {vdd}
vload load 0 {vdd}
vctrl vctrl 0 {vctrl_mid}

* band 32, the middle of the bank
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 {vdd}

* one bias unit
ibias vdd vbn 10u
xbias vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* varactor gate bias from the bias cell
xvarbias bias_vbn bias_vbn_ring bias_vbp vvar_low vvar_high 0 vdd 0 bias

* short kick on one ring node so the symmetric ring leaves its balance point
ikick 0 xvco.xcore.ring000 pulse(0 20u 0.1n 20p 20p 200p 1)

xvco vctrl b0 b1 b2 b3 b4 b5 vbn vvar_low vvar_high ph0 ph90 ph180 ph270 dut 0 vco
xl0 ph0 load 0 phase_load
xl90 ph90 load 0 phase_load
xl180 ph180 load 0 phase_load
xl270 ph270 load 0 phase_load

.control
tran 20p 60n
meas tran supply avg v(vdd) from=0 to=1n
let half = supply/2
meas tran r0 when v(ph0)=$&half rise=1 td=50n
meas tran r90 when v(ph90)=$&half rise=1 td=r0
meas tran r180 when v(ph180)=$&half rise=1 td=r0
meas tran r270 when v(ph270)=$&half rise=1 td=r0
meas tran r0b when v(ph0)=$&half rise=2 td=50n
meas tran r0f when v(ph0)=$&half rise=6 td=50n
meas tran f0 when v(ph0)=$&half fall=1 td=r0
meas tran f90 when v(ph90)=$&half fall=1 td=r90
meas tran f180 when v(ph180)=$&half fall=1 td=r180
meas tran f270 when v(ph270)=$&half fall=1 td=r270
meas tran ph0_max max v(ph0) from=50n to=60n
meas tran ph0_min min v(ph0) from=50n to=60n
meas tran ring_max max v(xvco.xcore.ring000) from=50n to=60n
meas tran ring_min min v(xvco.xcore.ring000) from=50n to=60n
meas tran comb_max max v(xvco.comb0) from=50n to=60n
meas tran comb_min min v(xvco.comb0) from=50n to=60n
meas tran dut_current avg i(vdut) from=50n to=60n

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
let swing_v = ph0_max - ph0_min
let ring_low_v = ring_min
let ring_high_v = ring_max
let combined_swing_v = comb_max - comb_min
let vco_power_mw = -1e3*supply*dut_current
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
echo "swing_v = $&swing_v"
echo "ring_low_v = $&ring_low_v"
echo "ring_high_v = $&ring_high_v"
echo "combined_swing_v = $&combined_swing_v"
echo "vco_power_mw = $&vco_power_mw"
.endc
.end
