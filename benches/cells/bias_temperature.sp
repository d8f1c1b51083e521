* bias lines and unit currents against temperature
.include corner.spice

vsupply vdd 0 {vdd}
vsink_node sink_node 0 {vdd/2}
vtail_node tail_node 0 0.25

xbias vbn vbn_ring vbp vvar_low vvar_high 0 vdd 0 bias

* one unit and one ring tail, drains where they sit in use
xunit_n sink_node vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xtail tail_node vbn_ring 0 0 sg13_lv_nmos w=72u l=1u ng=36 m=1

.option rshunt=1e9
.control
dc temp -40 125 5
let unit_ua = -i(vsink_node)*1e6
let tail_ua = -i(vtail_node)*1e6
wrdata bias_temperature.dat v(vbn) v(vbn_ring) v(vvar_low) v(vvar_high) unit_ua tail_ua
meas dc unit_m40c_ua find unit_ua at=-40
meas dc unit_25c_ua find unit_ua at=25
meas dc unit_125c_ua find unit_ua at=125
meas dc tail_m40c_ua find tail_ua at=-40
meas dc tail_25c_ua find tail_ua at=25
meas dc tail_125c_ua find tail_ua at=125
meas dc vbn_m40c find v(vbn) at=-40
meas dc vbn_25c find v(vbn) at=25
meas dc vbn_125c find v(vbn) at=125
meas dc vvar_low_m40c find v(vvar_low) at=-40
meas dc vvar_low_125c find v(vvar_low) at=125
meas dc vvar_high_m40c find v(vvar_high) at=-40
meas dc vvar_high_125c find v(vvar_high) at=125
.endc
.end
