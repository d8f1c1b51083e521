* vco: the oscillator core and its swing amplifiers

.subckt vco vctrl b0 b1 b2 b3 b4 b5 vbn vvar_low vvar_high ph0 ph90 ph180 ph270 vdd vss

xcore vctrl b0 b1 b2 b3 b4 b5 vbn vvar_low vvar_high comb0 comb90 comb180 comb270 vdd vss oscillator_core

* swing amplifiers
xamp0 comb0 ph0 vdd vss swing_amplifier
xamp90 comb90 ph90 vdd vss swing_amplifier
xamp180 comb180 ph180 vdd vss swing_amplifier
xamp270 comb270 ph270 vdd vss swing_amplifier

* estimated wire loads
xwc0 comb0 vss cparasitic c=5f
xwc90 comb90 vss cparasitic c=5f
xwc180 comb180 vss cparasitic c=5f
xwc270 comb270 vss cparasitic c=5f
xwp0 ph0 vss cparasitic c=5f
xwp90 ph90 vss cparasitic c=5f
xwp180 ph180 vss cparasitic c=5f
xwp270 ph270 vss cparasitic c=5f

.ends vco
