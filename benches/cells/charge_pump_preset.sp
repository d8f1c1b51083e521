charge pump preset of the filter from an empty start
.include corner.spice

vsupply vdd 0 {vdd}
vdriver vddd 0 {vdd}

* bias units, stand-in for the bias cell
ibn vddd vbn 10u
xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ibp vbp 0 10u
xmbp vbp vbp vddd vddd sg13_lv_pmos w=4u l=1u ng=1 m=1

* pfd held in reset through the preset, so both currents go to idle
vua ua 0 {vdd}
vuab uab 0 0
vda da 0 {vdd}
vdab dab 0 0
xiu up ua vddd 0 sg13g2_inv_4
xiub upb uab vddd 0 sg13g2_inv_4
xid dn da vddd 0 sg13g2_inv_4
xidb dnb dab vddd 0 sg13g2_inv_4
vgs0 gs0 0 {vdd}
vgs1 gs1 0 0
vgs2 gs2 0 {vdd}
vgs3 gs3 0 0
vgs4 gs4 0 {vdd}
vps ps 0 0
vpt0 preset_tap0 0 pwl(0 0 1 0)
vpt1 preset_tap1 0 pwl(0 0 1 0)
xig0 g0 gs0 vddd 0 sg13g2_inv_1
xig1 g1 gs1 vddd 0 sg13g2_inv_1
xig2 g2 gs2 vddd 0 sg13g2_inv_1
xig3 g3 gs3 vddd 0 sg13g2_inv_1
xig4 g4 gs4 vddd 0 sg13g2_inv_1
xips preset ps vddd 0 sg13g2_inv_1

xpump up upb dn dnb g0 g1 g2 g3 g4 preset preset_tap0 preset_tap1 vp vbn vbp vdd 0 charge_pump
xfilter vp vctrl 0 loop_filter
.ic v(xfilter.zero)=0 v(vp)=0 v(vctrl)=0

.control
set wr_singlescale
let supply = @vsupply[dc]
set high = "$&supply"

* each tap from an empty filter, low end, centre, high end
foreach tap 0 1 2
  let bit0 = 0
  let bit1 = 0
  if $tap = 1
    let bit0 = 1
  end
  if $tap = 2
    let bit1 = 1
  end
  let level0 = $high*bit0
  let level1 = $high*bit1
  alter @vpt0[pwl] = [ 0 $&level0 1 $&level0 ]
  alter @vpt1[pwl] = [ 0 $&level1 1 $&level1 ]
  op
  let ratio = v(vctrl)/supply
  echo vctrl_tap{$tap}_ratio = $&ratio
  let target = 0.99*v(vctrl)
  set target_v = "$&target"
  tran 10n 12u uic
  meas tran settle_s when v(vctrl)=$target_v rise=1
  let settle_us = 1e6*settle_s
  echo preset_settle_tap{$tap}_us = $&settle_us
end

* low end to high end once c1 has settled, as between the two gain counts
alter @vpt0[pwl] = [ 0 0 1 0 ]
alter @vpt1[pwl] = [ 0 0 6u 0 6.01u $high ]
tran 10n 12u uic
meas tran vctrl_low avg v(vctrl) from=5.8u to=6u
meas tran vctrl_high_200n avg v(vctrl) from=6.19u to=6.21u
meas tran vctrl_high_end avg v(vctrl) from=11.8u to=12u
let step = vctrl_high_end - vctrl_low
let lag_200n_pct = 100*(vctrl_high_end - vctrl_high_200n)/step
echo tap_step_lag_200ns_pct = $&lag_200n_pct
.endc
.end
