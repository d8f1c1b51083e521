* bias start-up from a supply ramp and unit currents
.include corner.spice

* supply ramps from 0 V in 1 us
vsupply vdd 0 pwl(0 0 1u {vdd})
vtest vdd_test 0 {vdd}
vsink_node sink_node 0 {vdd/2}
vsource_node source_node 0 {vdd/2}

xbias vbn vbp vvar_low vvar_high vdd 0 bias

* test mirror, one unit each way, drains held at mid supply
xunit_n sink_node vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xunit_p source_node vbp vdd_test vdd_test sg13_lv_pmos w=4u l=1u ng=1 m=1

* about 1 pF of mirror gates on each line
xload_n 0 vbn 0 0 sg13_lv_nmos w=100u l=1u ng=50 m=1
xload_p vdd vbp vdd vdd sg13_lv_pmos w=100u l=1u ng=50 m=1

.control
tran 2n 6u 0 10n
let ibn = -i(vsink_node)
let ibp = i(vsource_node)
let supply = v(vdd)
meas tran ibn_ua find ibn at=6u
meas tran ibp_ua find ibp at=6u
let ibn_ua = ibn_ua*1e6
let ibp_ua = ibp_ua*1e6
let target = 0.9*ibn_ua*1e-6
meas tran start_time when ibn=$&target rise=1
let start_us = start_time*1e6
meas tran supply_current find i(vsupply) at=6u
let power_uw = -supply_current*supply[length(supply)-1]*1e6
print ibn_ua
print ibp_ua
print start_us
print power_uw
meas tran start_node_v find v(xbias.start) at=6u

* same ramp at both ends of the temperature range
option temp=-40
tran 2n 6u 0 10n
meas tran ibn_m40c find i(vsink_node) at=6u
meas tran ibp_m40c find i(vsource_node) at=6u
let ibn_ua_m40c = -ibn_m40c*1e6
let ibp_ua_m40c = ibp_m40c*1e6
print ibn_ua_m40c
print ibp_ua_m40c
option temp=125
tran 2n 6u 0 10n
meas tran ibn_125c find i(vsink_node) at=6u
meas tran ibp_125c find i(vsource_node) at=6u
let ibn_ua_125c = -ibn_125c*1e6
let ibp_ua_125c = ibp_125c*1e6
print ibn_ua_125c
print ibp_ua_125c
.endc
.end
