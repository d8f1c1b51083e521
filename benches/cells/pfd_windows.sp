* pfd narrow and wide windows against phase error
.include corner.spice

vsupply vdd 0 {vdd}

* reference and two feedback clocks, one drifting late and one early by 0.2 ns a cycle
.param t0=10n tedge=100p
vref_src ref_src 0 pulse({vdd} 0 {t0} {tedge} {tedge} 10n 20n)
vlate_src late_src 0 pulse({vdd} 0 {t0} {tedge} {tedge} 10n 20.2n)
vearly_src early_src 0 pulse({vdd} 0 {t0} {tedge} {tedge} 10n 19.8n)
xref_drive ref ref_src vdd 0 sg13g2_inv_1
xlate_drive fb_late late_src vdd 0 sg13g2_inv_1
xearly_drive fb_early early_src vdd 0 sg13g2_inv_1

* fb later than ref
xlate ref fb_late 0 up_l upb_l dn_l dnb_l narrow_l wide_l vdd 0 pfd

* fb earlier than ref
xearly ref fb_early 0 up_e upb_e dn_e dnb_e narrow_e wide_e vdd 0 pfd

* pump switch gates and synchroniser inputs
.subckt switch_gate g
xload 0 g 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
xl1 up_l switch_gate
xl2 upb_l switch_gate
xl3 dn_l switch_gate
xl4 dnb_l switch_gate
xl5 up_e switch_gate
xl6 upb_e switch_gate
xl7 dn_e switch_gate
xl8 dnb_e switch_gate
xs1 narrow_l_sync narrow_l vdd 0 sg13g2_inv_1
xs2 wide_l_sync wide_l vdd 0 sg13g2_inv_1
xs3 narrow_e_sync narrow_e vdd 0 sg13g2_inv_1
xs4 wide_e_sync wide_e vdd 0 sg13g2_inv_1

.control
tran 20p 900n 0 100p

* cycle k has an error of k times 0.2 ns, read 15 ns after its reference edge
let half = mean(v(vdd))/2
meas tran v_narrow_l_0p4 find v(narrow_l) at=65n
meas tran v_narrow_l_2 find v(narrow_l) at=215n
meas tran v_narrow_l_4 find v(narrow_l) at=415n
meas tran v_narrow_l_8 find v(narrow_l) at=815n
meas tran v_wide_l_0p4 find v(wide_l) at=65n
meas tran v_wide_l_2 find v(wide_l) at=215n
meas tran v_wide_l_4 find v(wide_l) at=415n
meas tran v_wide_l_8 find v(wide_l) at=815n
meas tran v_narrow_e_0p4 find v(narrow_e) at=65n
meas tran v_narrow_e_2 find v(narrow_e) at=215n
meas tran v_narrow_e_4 find v(narrow_e) at=415n
meas tran v_narrow_e_8 find v(narrow_e) at=815n
meas tran v_wide_e_0p4 find v(wide_e) at=65n
meas tran v_wide_e_2 find v(wide_e) at=215n
meas tran v_wide_e_4 find v(wide_e) at=415n
meas tran v_wide_e_8 find v(wide_e) at=815n
meas tran v_narrow_l_0 find v(narrow_l) at=15n
meas tran v_wide_l_0 find v(wide_l) at=15n

* window edges, from the first cycle that reads outside
meas tran t_narrow_l when v(narrow_l)=0.6 fall=1 td=12n
meas tran t_wide_l when v(wide_l)=0.6 fall=1 td=12n
meas tran t_narrow_e when v(narrow_e)=0.6 fall=1 td=12n
meas tran t_wide_e when v(wide_e)=0.6 fall=1 td=12n

let narrow_at_0ns = v_narrow_l_0 gt half
let wide_at_0ns = v_wide_l_0 gt half
let narrow_at_0p4ns = v_narrow_l_0p4 gt half
let narrow_at_2ns = v_narrow_l_2 gt half
let narrow_at_4ns = v_narrow_l_4 gt half
let narrow_at_8ns = v_narrow_l_8 gt half
let wide_at_0p4ns = v_wide_l_0p4 gt half
let wide_at_2ns = v_wide_l_2 gt half
let wide_at_4ns = v_wide_l_4 gt half
let wide_at_8ns = v_wide_l_8 gt half
let narrow_at_m0p4ns = v_narrow_e_0p4 gt half
let narrow_at_m2ns = v_narrow_e_2 gt half
let narrow_at_m4ns = v_narrow_e_4 gt half
let narrow_at_m8ns = v_narrow_e_8 gt half
let wide_at_m0p4ns = v_wide_e_0p4 gt half
let wide_at_m2ns = v_wide_e_2 gt half
let wide_at_m4ns = v_wide_e_4 gt half
let wide_at_m8ns = v_wide_e_8 gt half
let narrow_late_ns = (floor((t_narrow_l - 10n)/20n) - 0.5)*0.2
let wide_late_ns = (floor((t_wide_l - 10n)/20n) - 0.5)*0.2
let narrow_early_ns = (floor((t_narrow_e - 10n)/20n) - 0.5)*0.2
let wide_early_ns = (floor((t_wide_e - 10n)/20n) - 0.5)*0.2
let narrow_ns = narrow_late_ns
if narrow_early_ns < narrow_ns
  let narrow_ns = narrow_early_ns
end
let wide_ns = wide_late_ns
if wide_early_ns < wide_ns
  let wide_ns = wide_early_ns
end
print narrow_at_0ns
print wide_at_0ns
print narrow_at_0p4ns
print narrow_at_2ns
print narrow_at_4ns
print narrow_at_8ns
print wide_at_0p4ns
print wide_at_2ns
print wide_at_4ns
print wide_at_8ns
print narrow_at_m0p4ns
print narrow_at_m2ns
print narrow_at_m4ns
print narrow_at_m8ns
print wide_at_m0p4ns
print wide_at_m2ns
print wide_at_m4ns
print wide_at_m8ns
print narrow_late_ns
print narrow_early_ns
print wide_late_ns
print wide_early_ns
print narrow_ns
print wide_ns
.endc
.end
