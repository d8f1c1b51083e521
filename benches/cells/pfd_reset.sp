* pfd reset pulse and dead zone
.include corner.spice

vsupply vdd 0 {vdd}

* one reference cycle per phase error, fb minus ref in ns:
* 0 0.005 -0.005 0.01 -0.01 0.02 -0.02 0.05 -0.05 0.1 -0.1 0.5 -0.5 2
vref_src ref_src 0 pulse({vdd} 0 10n 100p 100p 10n 20n)
vfb_src fb_src 0 pwl(
+ 0 {vdd}
+ 10.000n {vdd} 10.100n 0 19.500n 0 19.600n {vdd}
+ 30.005n {vdd} 30.105n 0 39.505n 0 39.605n {vdd}
+ 49.995n {vdd} 50.095n 0 59.495n 0 59.595n {vdd}
+ 70.010n {vdd} 70.110n 0 79.510n 0 79.610n {vdd}
+ 89.990n {vdd} 90.090n 0 99.490n 0 99.590n {vdd}
+ 110.020n {vdd} 110.120n 0 119.520n 0 119.620n {vdd}
+ 129.980n {vdd} 130.080n 0 139.480n 0 139.580n {vdd}
+ 150.050n {vdd} 150.150n 0 159.550n 0 159.650n {vdd}
+ 169.950n {vdd} 170.050n 0 179.450n 0 179.550n {vdd}
+ 190.100n {vdd} 190.200n 0 199.600n 0 199.700n {vdd}
+ 209.900n {vdd} 210.000n 0 219.400n 0 219.500n {vdd}
+ 230.500n {vdd} 230.600n 0 240.000n 0 240.100n {vdd}
+ 249.500n {vdd} 249.600n 0 259.000n 0 259.100n {vdd}
+ 272.000n {vdd} 272.100n 0 281.500n 0 281.600n {vdd} )
xref_drive ref ref_src vdd 0 sg13g2_inv_1
xfb_drive fb fb_src vdd 0 sg13g2_inv_1

xpfd ref fb 0 up upb dn dnb narrow wide vdd 0 pfd

* pump switch gates and synchroniser inputs
.subckt switch_gate g
xload 0 g 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
xl1 up switch_gate
xl2 upb switch_gate
xl3 dn switch_gate
xl4 dnb switch_gate
xs1 narrow_sync narrow vdd 0 sg13g2_inv_1
xs2 wide_sync wide vdd 0 sg13g2_inv_1

.control
tran 5p 290n 0 20p

let half = mean(v(vdd))/2
compose error_ps values 0 5 (-5) 10 (-10) 20 (-20) 50 (-50) 100 (-100) 500 (-500) 2000
let updn_ps = error_ps*0
let cycle = 0
while cycle lt length(error_ps)
  let start = 9n + 20n*cycle
  meas tran up_width trig v(up) val=$&half rise=1 td=$&start targ v(up) val=$&half fall=1 td=$&start
  meas tran dn_width trig v(dn) val=$&half rise=1 td=$&start targ v(dn) val=$&half fall=1 td=$&start
  let updn_ps[cycle] = (up_width - dn_width)*1e12
  if cycle eq 0
    let reset_ps = up_width*1e12
    let reset_dn_ps = dn_width*1e12
    meas tran reset_low trig v(xpfd.reset_n) val=$&half fall=1 td=$&start targ v(xpfd.reset_n) val=$&half rise=1 td=$&start
    let reset_low_ps = reset_low*1e12
  end
  let cycle = cycle + 1
end
print error_ps updn_ps

* dead zone, the largest error whose pulse difference is off proportion by over 30 %
let dead_zone_ps = 0
let cycle = 1
while cycle lt length(error_ps)
  let moved = updn_ps[cycle] - updn_ps[0]
  let error = error_ps[cycle]
  if abs(moved - error) gt 0.3*abs(error)
    if abs(error) gt dead_zone_ps
      let dead_zone_ps = abs(error)
    end
  end
  let cycle = cycle + 1
end
let offset_ps = updn_ps[0]
let gain_at_5ps = (updn_ps[1] - updn_ps[2])/10
let gain_at_2ns = (updn_ps[13] - updn_ps[0])/2000
print reset_ps
print reset_dn_ps
print reset_low_ps
print offset_ps
print gain_at_5ps
print gain_at_2ns
print dead_zone_ps

* supply power over the two zero-error cycles, drivers and loads included
meas tran supply_current avg i(vsupply) from=10n to=30n
let power_uw = -supply_current*mean(v(vdd))*1e6
print power_uw
.endc
.end
