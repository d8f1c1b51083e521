* oscillator_core: the coupled ring and its triple-push combiners, drawn as one block

.subckt oscillator_core vctrl b0 b1 b2 b3 b4 b5 vbn vvar_low vvar_high comb0 comb90 comb180 comb270 vdd vss

* twelve ring phases, 30 deg apart
xring vctrl b0 b1 b2 b3 b4 b5 vbn vvar_low vvar_high ring000 ring030 ring060 ring090 ring120 ring150
+ ring180 ring210 ring240 ring270 ring300 ring330 vdd vss ring_core

* combiners, three ring phases 120 deg apart each
xcomb0 ring000 ring120 ring240 comb0 vdd vss combiner
xcomb90 ring030 ring150 ring270 comb90 vdd vss combiner
xcomb180 ring060 ring180 ring300 comb180 vdd vss combiner
xcomb270 ring090 ring210 ring330 comb270 vdd vss combiner

.ends oscillator_core
