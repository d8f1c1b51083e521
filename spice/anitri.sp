* anitri: the analog part of the clock generator, between the logic's codes and the clock pins

.subckt anitri ref_clk b0 b1 b2 b3 b4 b5 g0 g1 g2 g3 g4 p0 p1 p2 p3 preset preset_tap0 preset_tap1 bias_hold
+ clk0 clk90 clk180 clk270 fb_clk mon_clk mon_state1 mon_state2 mon_state3 hi lo narrow wide vdd vss

* bias
xbias vbn vbn_ring vbp vvar_low vvar_high bias_hold vdd vss bias

* oscillator
xvco vctrl b0 b1 b2 b3 b4 b5 vbn_ring vvar_low vvar_high ph0 ph90 ph180 ph270 vdd vss vco

* output buffers
xbuf0 ph0 clk0 vdd vss output_buffer
xbuf90 ph90 clk90 vdd vss output_buffer
xbuf180 ph180 clk180 vdd vss output_buffer
xbuf270 ph270 clk270 vdd vss output_buffer

* feedback divider on 0 deg, dummies on the other phases
xdiv ph0 p0 p1 p2 p3 fb_clk vdd vss divider
xdivd90 ph90 vss vss dd90_out dd90_mod vdd vss div23_tspc
xdivd180 ph180 vss vss dd180_out dd180_mod vdd vss div23_tspc
xdivd270 ph270 vss vss dd270_out dd270_mod vdd vss div23_tspc

* monitor prescaler on 90 deg, dummies on the other phases
* the dummies are the same cell with its state left open, so every phase carries the same load
xpre ph90 mon_clk mon_state1 mon_state2 mon_state3 vdd vss prescaler
xpred0 ph0 pd0_s0 pd0_s1 pd0_s2 pd0_s3 vdd vss prescaler
xpred180 ph180 pd180_s0 pd180_s1 pd180_s2 pd180_s3 vdd vss prescaler
xpred270 ph270 pd270_s0 pd270_s1 pd270_s2 pd270_s3 vdd vss prescaler

* phase detector, pump and filter
xpfd ref_clk fb_clk preset up upb dn dnb narrow wide vdd vss pfd
xcp up upb dn dnb g0 g1 g2 g3 g4 preset preset_tap0 preset_tap1 vp vbn vbp vdd vss charge_pump
xlf vp vctrl vss loop_filter

* window comparators
xwin vctrl hi lo vbn vdd vss window_comparator

* estimated wire loads
xwref ref_clk vss cparasitic c=10f
xwfb fb_clk vss cparasitic c=10f
xwmon mon_clk vss cparasitic c=10f
xwmon1 mon_state1 vss cparasitic c=10f
xwmon2 mon_state2 vss cparasitic c=10f
xwmon3 mon_state3 vss cparasitic c=10f
xwup up vss cparasitic c=5f
xwupb upb vss cparasitic c=5f
xwdn dn vss cparasitic c=5f
xwdnb dnb vss cparasitic c=5f
xwvp vp vss cparasitic c=5f
xwvctrl vctrl vss cparasitic c=10f
xwvbn vbn vss cparasitic c=20f
xwvbn_ring vbn_ring vss cparasitic c=20f
xwvbp vbp vss cparasitic c=10f
xwvvar_low vvar_low vss cparasitic c=10f
xwvvar_high vvar_high vss cparasitic c=10f
xwph0 ph0 vss cparasitic c=8f
xwph90 ph90 vss cparasitic c=8f
xwph180 ph180 vss cparasitic c=8f
xwph270 ph270 vss cparasitic c=8f

.ends anitri
