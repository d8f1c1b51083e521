loop filter impedance and recovered r1 c1 c2 r3 c3
.include corner.spice

* filter as built, driven by a current at vp
xopen vpa vctrla 0 loop_filter
iopen 0 vpa dc 0 ac 1
* dc path only, 1 tohm moves no recovered value by more than 1e-4
rdc vpa 0 1e12

* same filter with vctrl held, so r3 shows as a conductance
xheld vpb vctrlb 0 loop_filter
iheld 0 vpb dc 0 ac 1
vheld vctrlb 0 dc 0.6

.control
set wr_singlescale

* total capacitance and r3 at low frequency
ac lin 1 100 100
let omega = 2*pi*real(frequency)
let ya = 1/v(vpa)
let yb = 1/v(vpb)
let h3 = v(vctrla)/v(vpa)
let x3 = -imag(h3)/real(h3)
let r3 = 1/real(yb)
let c3 = x3/(omega*r3)
let clow = imag(ya)/omega - c3*real(h3)
set r3_val = "$&r3"
set c3_val = "$&c3"
set cs_val = "$&clow"

* r1 and c1 near the zero
ac lin 1 1meg 1meg
let omega = 2*pi*real(frequency)
let ya = 1/v(vpa)
let h3 = v(vctrla)/v(vpa)
let c3 = $c3_val
let re = (real(ya) + omega*c3*imag(h3))/omega
let im = (imag(ya) - omega*c3*real(h3))/omega
let cs = $cs_val
let x1 = (cs - im)/re
let c1 = re*(1 + x1*x1)/x1
let r1 = x1/(omega*c1)
let c2 = cs - c1
let r3 = $r3_val

let zero_khz = 1e-3/(2*pi*r1*c1)
let pole2_mhz = 1e-6*(c1 + c2)/(2*pi*r1*c1*c2)
let pole3_mhz = 1e-6/(2*pi*r3*c3)
let r1_kohm = r1*1e-3
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let r3_kohm = r3*1e-3
let c3_pf = c3*1e12
echo zero_khz = $&zero_khz
echo pole2_mhz = $&pole2_mhz
echo pole3_mhz = $&pole3_mhz
echo r1_kohm = $&r1_kohm
echo c1_pf = $&c1_pf
echo c2_pf = $&c2_pf
echo r3_kohm = $&r3_kohm
echo c3_pf = $&c3_pf
.endc
.end
