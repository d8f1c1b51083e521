* bias start-up from a supply ramp and unit currents
.include corner.spice

* supply ramps from 0 V in 1 us
vsupply vdd 0 pwl(0 0 1u {vdd})
vtest vdd_test 0 {vdd}
vsink_node sink_node 0 {vdd/2}
vsource_node source_node 0 {vdd/2}

xbias vbn vbn_ring vbp vvar_low vvar_high 0 vdd 0 bias

* test mirror, one unit each way, drains held at mid supply
xunit_n sink_node vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xunit_p source_node vbp vdd_test vdd_test sg13_lv_pmos w=4u l=1u ng=1 m=1

* about 1 pF of mirror gates on each line
xload_n 0 vbn 0 0 sg13_lv_nmos w=100u l=1u ng=50 m=1
xload_p vdd vbp vdd vdd sg13_lv_pmos w=100u l=1u ng=50 m=1

* the six ring tails on vbn_ring, whose gate leakage sets the filter's dc drop
xtail1 0 vbn_ring 0 0 sg13_lv_nmos w=72u l=1u ng=36 m=1
xtail2 0 vbn_ring 0 0 sg13_lv_nmos w=72u l=1u ng=36 m=1
xtail3 0 vbn_ring 0 0 sg13_lv_nmos w=72u l=1u ng=36 m=1
xtail4 0 vbn_ring 0 0 sg13_lv_nmos w=72u l=1u ng=36 m=1
xtail5 0 vbn_ring 0 0 sg13_lv_nmos w=72u l=1u ng=36 m=1
xtail6 0 vbn_ring 0 0 sg13_lv_nmos w=72u l=1u ng=36 m=1

.control
tran 10n 100u 0 20n
let ibn = -i(vsink_node)
let ibp = i(vsource_node)
let supply = v(vdd)
meas tran ibn_ua find ibn at=100u
meas tran ibp_ua find ibp at=100u
let ibn_ua = ibn_ua*1e6
let ibp_ua = ibp_ua*1e6
let target = 0.9*ibn_ua*1e-6
meas tran start_time when ibn=$&target rise=1
let start_us = start_time*1e6
meas tran supply_current find i(vsupply) at=100u
let power_uw = -supply_current*supply[length(supply)-1]*1e6
print ibn_ua
print ibp_ua
print start_us
print power_uw
meas tran start_node_v find v(xbias.start) at=100u

* bypass opening and vbn_ring against its value at the end
let half = supply[length(supply)-1]/2
meas tran open_time when v(xbias.timer)=$&half fall=1
let open_us = open_time*1e6
let vbn_error = abs(v(vbn) - v(vbn)[length(time)-1])
meas tran vbn_time when vbn_error=1m cross=last
let vbn_us = vbn_time*1e6
let ring_error = abs(v(vbn_ring) - v(vbn_ring)[length(time)-1])
meas tran ring_bias_time when ring_error=1m cross=last
let ring_bias_us = ring_bias_time*1e6
let offset = v(vbn_ring) - v(vbn)
let shortly_before = open_time - 1u
let shortly_after = open_time + 1u
meas tran offset_before find offset at=$&shortly_before
meas tran offset_after find offset at=$&shortly_after
let opening_mv = (offset_after - offset_before)*1e3
let offset_end_mv = offset[length(offset)-1]*1e3
print open_us
print vbn_us
print ring_bias_us
print opening_mv
print offset_end_mv

* supply off for 3 us after the bypass has opened, then back
let high = supply[length(supply)-1]
alter @vsupply[pwl] = [ 0 0 1u $&high 20u $&high 20.1u 0 23u 0 24u $&high ]
tran 10n 40u 0 20n
let half = v(vdd)[length(time)-1]/2
meas tran rearm_time when v(xbias.timer)=$&half fall=1 td=24u
let rearm_us = rearm_time*1e6 - 24
let rearm_error = abs(v(vbn_ring) - v(vbn))
meas tran rearm_error_v find rearm_error at=$&rearm_time
let rearm_error_mv = rearm_error_v*1e3
print rearm_us
print rearm_error_mv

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
