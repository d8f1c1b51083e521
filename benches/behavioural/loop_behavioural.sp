anitri loop on behavioural blocks
* kept as a bench outside the IP: ideal pump, oscillator and divider close the loop
* around the first-cut filter before any transistor block is swapped in

.param fref=50e6 ndiv=20 kvco=100e6 f0=1e9 v0=0.6 icp=200e-6
.param r1=12k c1=50p c2=0.55p r3=4.5k c3=0.8p
.param perr=2e-9

* reference, late by perr against the feedback edge
vref ref 0 pulse(0 1 {0.5/fref-perr} 20p 20p {0.5/fref-20p} {1/fref})

* oscillator phase in cycles, tracked as a voltage on a 1 F integrator
bphase 0 phase i={f0 + kvco*(v(vctrl)-v0)}
cphase phase 0 1
.ic v(phase)=-9.999 v(vp)=0.6 v(vctrl)=0.6 v(c1top)=0.6
bfb fb 0 v={sin(2*3.14159265358979*v(phase)/ndiv) > 0 ? 1 : 0}

* tri-state pfd with a 200 ps reset
aref [ref fb] [refd fbd] adc
.model adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
aupff one refd zero rstd up upb dff
adnff one fbd zero rstd dn dnb dff
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p)
aone one pullup
.model pullup d_pullup
aone2 zero pulldown
.model pulldown d_pulldown
aand [up dn] rst and
.model and d_and(rise_delay=200p fall_delay=10p)
arstd rst rstd buf
.model buf d_buffer(rise_delay=1p fall_delay=1p)
aout [up dn] [upa dna] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* pump and filter
bicp 0 vp i={icp*(v(upa)-v(dna))}
rr1 vp c1top {r1}
cc1 c1top 0 {c1}
cc2 vp 0 {c2}
rr3 vp vctrl {r3}
cc3 vctrl 0 {c3}

.control
set num_threads=1
tran 20p 3u 0 20p uic
wrdata loop_behavioural.dat v(ref) v(fb) v(vctrl)
.endc
.end
