charge pump preset of the filter from an empty start
.include corner.spice

vsupply vdd 0 {vdd}
vdriver vddd 0 {vdd}

* bias units, stand-in for the bias cell
ibn vddd vbn 10u
xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ibp vbp 0 10u
xmbp vbp vbp vddd vddd sg13_lv_pmos w=4u l=1u ng=1 m=1

* up held on through the preset, which must keep the pump off
vua ua 0 0
vuab uab 0 {vdd}
vda da 0 {vdd}
vdab dab 0 0
xiu up ua vddd 0 sg13g2_inv_4
xiub upb uab vddd 0 sg13g2_inv_4
xid dn da vddd 0 sg13g2_inv_4
xidb dnb dab vddd 0 sg13g2_inv_4
vgs0 gs0 0 0
vgs1 gs1 0 {vdd}
vgs2 gs2 0 0
vgs3 gs3 0 {vdd}
vps ps 0 0
xig0 g0 gs0 vddd 0 sg13g2_inv_1
xig1 g1 gs1 vddd 0 sg13g2_inv_1
xig2 g2 gs2 vddd 0 sg13g2_inv_1
xig3 g3 gs3 vddd 0 sg13g2_inv_1
xips preset ps vddd 0 sg13g2_inv_1

xpump up upb dn dnb g0 g1 g2 g3 preset vp vbn vbp vdd 0 charge_pump
xfilter vp vctrl 0 loop_filter
.ic v(xfilter.zero)=0 v(vp)=0 v(vctrl)=0

.control
set wr_singlescale
op
let supply = @vsupply[dc]
let vctrl_preset_ratio = v(vctrl)/supply
echo vctrl_preset_ratio = $&vctrl_preset_ratio
let target = 0.99*v(vctrl)
set target_v = "$&target"

tran 10n 12u uic
meas tran settle_s when v(vctrl)=$target_v rise=1
let preset_settle_us = 1e6*settle_s
echo preset_settle_us = $&preset_settle_us
.endc
.end
