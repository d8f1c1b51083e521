* Ring b runs 30 deg behind ring a. Every stage's pmos pair takes the other
* ring's node 30 deg ahead of its own nmos input. A noiseless transient rests on
* the balanced DC point, which is unstable, so benches start the rings with a
* small kick or an initial condition.

.subckt ring_core vctrl b0 b1 b2 b3 b4 b5 vbn vvar_low vvar_high ph000 ph030 ph060 ph090 ph120 ph150
+ ph180 ph210 ph240 ph270 ph300 ph330 vdd vss

* ring a
xa1 ph300 ph120 ph270 ph090 ph000 ph180 vbn vdd vss ring_stage
xa2 ph000 ph180 ph330 ph150 ph060 ph240 vbn vdd vss ring_stage
xa3 ph060 ph240 ph030 ph210 ph120 ph300 vbn vdd vss ring_stage

* ring b
xb1 ph330 ph150 ph300 ph120 ph030 ph210 vbn vdd vss ring_stage
xb2 ph030 ph210 ph000 ph180 ph090 ph270 vbn vdd vss ring_stage
xb3 ph090 ph270 ph060 ph240 ph150 ph330 vbn vdd vss ring_stage

* varactors
xva1 ph000 ph180 vctrl vvar_low vvar_high vss varactor_pair
xva2 ph060 ph240 vctrl vvar_low vvar_high vss varactor_pair
xva3 ph120 ph300 vctrl vvar_low vvar_high vss varactor_pair
xvb1 ph030 ph210 vctrl vvar_low vvar_high vss varactor_pair
xvb2 ph090 ph270 vctrl vvar_low vvar_high vss varactor_pair
xvb3 ph150 ph330 vctrl vvar_low vvar_high vss varactor_pair

* banks
xka1 ph000 ph180 b0 b1 b2 b3 b4 b5 vdd vss cap_bank
xka2 ph060 ph240 b0 b1 b2 b3 b4 b5 vdd vss cap_bank
xka3 ph120 ph300 b0 b1 b2 b3 b4 b5 vdd vss cap_bank
xkb1 ph030 ph210 b0 b1 b2 b3 b4 b5 vdd vss cap_bank
xkb2 ph090 ph270 b0 b1 b2 b3 b4 b5 vdd vss cap_bank
xkb3 ph150 ph330 b0 b1 b2 b3 b4 b5 vdd vss cap_bank

* estimated wire loads
xw000 ph000 vss cparasitic c=7f
xw030 ph030 vss cparasitic c=7f
xw060 ph060 vss cparasitic c=7f
xw090 ph090 vss cparasitic c=7f
xw120 ph120 vss cparasitic c=7f
xw150 ph150 vss cparasitic c=7f
xw180 ph180 vss cparasitic c=7f
xw210 ph210 vss cparasitic c=7f
xw240 ph240 vss cparasitic c=7f
xw270 ph270 vss cparasitic c=7f
xw300 ph300 vss cparasitic c=7f
xw330 ph330 vss cparasitic c=7f
.ends
