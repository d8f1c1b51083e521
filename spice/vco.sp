* vco: coupled ring, triple-push combiners and swing amplifiers

.subckt vco vctrl b0 b1 b2 b3 b4 b5 vbn vvar_low vvar_high ph0 ph90 ph180 ph270 vdd vss

* twelve ring phases, 30 deg apart
xring vctrl b0 b1 b2 b3 b4 b5 vbn vvar_low vvar_high ring000 ring030 ring060 ring090 ring120 ring150
+ ring180 ring210 ring240 ring270 ring300 ring330 vdd vss ring_core

* combiners, three ring phases 120 deg apart each
xcomb0 ring000 ring120 ring240 comb0 vdd vss combiner
xcomb90 ring030 ring150 ring270 comb90 vdd vss combiner
xcomb180 ring060 ring180 ring300 comb180 vdd vss combiner
xcomb270 ring090 ring210 ring330 comb270 vdd vss combiner

* swing amplifiers
xamp0 comb0 ph0 vdd vss swing_amplifier
xamp90 comb90 ph90 vdd vss swing_amplifier
xamp180 comb180 ph180 vdd vss swing_amplifier
xamp270 comb270 ph270 vdd vss swing_amplifier

* estimated wire loads
xwr000 ring000 vss cparasitic c=3f
xwr030 ring030 vss cparasitic c=3f
xwr060 ring060 vss cparasitic c=3f
xwr090 ring090 vss cparasitic c=3f
xwr120 ring120 vss cparasitic c=3f
xwr150 ring150 vss cparasitic c=3f
xwr180 ring180 vss cparasitic c=3f
xwr210 ring210 vss cparasitic c=3f
xwr240 ring240 vss cparasitic c=3f
xwr270 ring270 vss cparasitic c=3f
xwr300 ring300 vss cparasitic c=3f
xwr330 ring330 vss cparasitic c=3f
xwc0 comb0 vss cparasitic c=5f
xwc90 comb90 vss cparasitic c=5f
xwc180 comb180 vss cparasitic c=5f
xwc270 comb270 vss cparasitic c=5f
xwp0 ph0 vss cparasitic c=5f
xwp90 ph90 vss cparasitic c=5f
xwp180 ph180 vss cparasitic c=5f
xwp270 ph270 vss cparasitic c=5f

.ends vco
