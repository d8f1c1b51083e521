* window comparator thresholds, hysteresis and current
.include corner.spice

vsupply vdd 0 {vdd}
vreference vdd_reference 0 {vdd}

* bias unit from a bench current source
ibias vdd_reference vbn 10u
xbias_diode vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* vctrl ramps 0.2 to 1.0 V and back through the filter's R3 and C3
vramp ramp 0 pwl(0 0.2 80u 1.0 160u 0.2)
rfilter ramp vctrl 4.5k
cfilter vctrl 0 0.8p
xcomparator vctrl hi lo vbn vdd 0 window_comparator

* synchroniser inputs
xsync_hi hi_sync hi vdd 0 sg13g2_inv_1
xsync_lo lo_sync lo vdd 0 sg13g2_inv_1

* idle copies for the input load at the window edges and middle
vprobe_low probe_low 0 dc {0.3*vdd} ac 1
vprobe_middle probe_middle 0 dc {0.5*vdd} ac 1
vprobe_high probe_high 0 dc {0.7*vdd} ac 1
xprobe_low probe_low hi_pl lo_pl vbn vdd 0 window_comparator
xprobe_middle probe_middle hi_pm lo_pm vbn vdd 0 window_comparator
xprobe_high probe_high hi_ph lo_ph vbn vdd 0 window_comparator

.control
op
let supply = v(vdd)
let iin_na = 1e9*max(abs(i(vprobe_low)), max(abs(i(vprobe_middle)), abs(i(vprobe_high))))
let cell_ua = -1e6*i(vsupply)/4
let power_uw = cell_ua*supply
let tap_high_frac = v(xprobe_middle.tap_high)/supply
let tap_low_frac = v(xprobe_middle.tap_low)/supply
print tap_high_frac
print tap_low_frac
print cell_ua
print power_uw
print iin_na

* ladder alone, with the bias unit off
alter ibias dc=0
op
let ladder_ua = -1e6*i(vsupply)/4
print ladder_ua
alter ibias dc=10u

ac lin 1 1meg 1meg
let cin_low_ff = -1e15*imag(i(vprobe_low))/(2*pi*1e6)
let cin_middle_ff = -1e15*imag(i(vprobe_middle))/(2*pi*1e6)
let cin_high_ff = -1e15*imag(i(vprobe_high))/(2*pi*1e6)
print cin_low_ff
print cin_middle_ff
print cin_high_ff

tran 20n 160u 0 50n
let supply = mean(v(vdd))
let half = supply/2
meas tran hi_rise_v find v(vctrl) when v(hi)=$&half rise=1
meas tran hi_fall_v find v(vctrl) when v(hi)=$&half fall=1 td=80u
meas tran lo_rise_v find v(vctrl) when v(lo)=$&half fall=1
meas tran lo_fall_v find v(vctrl) when v(lo)=$&half rise=1 td=80u
let hi_rise_frac = hi_rise_v/supply
let lo_fall_frac = lo_fall_v/supply
let hi_hysteresis_mv = 1e3*(hi_rise_v - hi_fall_v)
let lo_hysteresis_mv = 1e3*(lo_rise_v - lo_fall_v)
print hi_rise_frac
print lo_fall_frac
print hi_hysteresis_mv
print lo_hysteresis_mv

* same ramp at both ends of the temperature range
option temp=-40
tran 20n 160u 0 50n
let half = mean(v(vdd))/2
meas tran hi_rise_v_m40c find v(vctrl) when v(hi)=$&half rise=1
meas tran hi_fall_v_m40c find v(vctrl) when v(hi)=$&half fall=1 td=80u
meas tran lo_rise_v_m40c find v(vctrl) when v(lo)=$&half fall=1
meas tran lo_fall_v_m40c find v(vctrl) when v(lo)=$&half rise=1 td=80u

option temp=125
tran 20n 160u 0 50n
let half = mean(v(vdd))/2
meas tran hi_rise_v_125c find v(vctrl) when v(hi)=$&half rise=1
meas tran hi_fall_v_125c find v(vctrl) when v(hi)=$&half fall=1 td=80u
meas tran lo_rise_v_125c find v(vctrl) when v(lo)=$&half fall=1
meas tran lo_fall_v_125c find v(vctrl) when v(lo)=$&half rise=1 td=80u

.endc
.end
