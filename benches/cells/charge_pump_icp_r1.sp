charge pump current times filter r1 across temperature
.include corner.spice

vsupply vdd 0 {vdd}
vdriver vddd 0 {vdd}

* bias units, stand-in for the bias cell
ibn vddd vbn 10u
xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ibp vbp 0 10u
xmbp vbp vbp vddd vddd sg13_lv_pmos w=4u l=1u ng=1 m=1

* up held on, down off, code 10
vua ua 0 0
vuab uab 0 {vdd}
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
vps ps 0 {vdd}
vpt0 preset_tap0 0 {vdd}
vpt1 preset_tap1 0 0
xig0 g0 gs0 vddd 0 sg13g2_inv_1
xig1 g1 gs1 vddd 0 sg13g2_inv_1
xig2 g2 gs2 vddd 0 sg13g2_inv_1
xig3 g3 gs3 vddd 0 sg13g2_inv_1
xig4 g4 gs4 vddd 0 sg13g2_inv_1
xips preset ps vddd 0 sg13g2_inv_1

* pump into the filter, vp held at mid window
xpump up upb dn dnb g0 g1 g2 g3 g4 preset preset_tap0 preset_tap1 vp vbn vbp vdd 0 charge_pump
xfilter vp vctrl 0 loop_filter
vvp vp 0 0.6

.control
set wr_singlescale
let products = vector(3)
let index = 0
foreach temperature -40 25 125
  option temp = $temperature
  set label = $temperature
  if $temperature < 0
    set label = m40
  end
  op

* read r_dc, which agrees with the r1 recovered from the .ac response of the filter, r_ac reads 2 % low
  let icp = vvp#branch
  let r1 = @n.xfilter.xr1a.nr1[r_dc] + @n.xfilter.xr1b.nr1[r_dc] + @n.xfilter.xr1c.nr1[r_dc] + @n.xfilter.xr1d.nr1[r_dc]
  let product = icp*r1
  let ratio = product/(16*@vsupply[dc])
  let icp_ua = 1e6*icp
  let r1_kohm = 1e-3*r1
  echo icp_ua_{$label} = $&icp_ua
  echo r1_kohm_{$label} = $&r1_kohm
  echo icp_r1_v_{$label} = $&product
  echo unit_r1_ratio_{$label} = $&ratio
  set product_{$label} = "$&product"
end
let low = $product_m40
let mid = $product_25
let high = $product_125
let spread = 100*(max(max(low, mid), high) - min(min(low, mid), high))/mid
echo icp_r1_spread_pct = $&spread
.endc
.end
