CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typ_1p20V_25C

.PHONY: all netlists layout unit test loop loop-transistor tune quad monitor noise behavioural logic logic-tests logic-synth params clean

all: netlists

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch tools/netlist
	tools/netlist $< $@

# the drawn core's schematic for LVS: its leaves and levels, without the estimated wire loads
CORE_LEAVES := $(addprefix build/cells/,ring_stage.spice varactor_pair.spice cap_bank.spice combiner.spice)
build/lvs/oscillator_core.spice: spice/ring_core.sp spice/oscillator_core.sp $(CORE_LEAVES)
	mkdir -p build/lvs
	cat $(CORE_LEAVES) > $@
	grep -v cparasitic spice/ring_core.sp >> $@
	cat spice/oscillator_core.sp >> $@

# the drawn core: Magic draws it, then the layers that Magic leaves out of rhigh are added
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/oscillator_core.gds build/lvs/oscillator_core.spice build/merged/oscillator_core.spice

build/layout/oscillator_core.gds: layout/oscillator_core.tcl tools/finish_gds.py
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/oscillator_core.tcl > magic.log 2>&1
	grep -q "^core drawn" build/layout/magic.log
	python3 tools/finish_gds.py build/layout/oscillator_core_magic.gds $@

# the netlist that the benches simulate: Magic's extraction with each device's fingers merged,
# since the kit models a multi-finger device by its ng and Magic writes one device a finger
build/merged/oscillator_core.spice: build/layout/oscillator_core.gds build/lvs/oscillator_core.spice tools/merge_fingers.py
	signoff extract -D merged= signoff/oscillator_core.toml oscillator_core
	mkdir -p build/merged
	python3 tools/merge_fingers.py build/extracted/oscillator_core.spice $@ --rf build/lvs/oscillator_core.spice

# layout plot for the documents
doc/plots/oscillator_core.png: build/layout/oscillator_core.gds tools/plot_layout.py
	klayout -zz -r tools/plot_layout.py -rd gds=$< -rd png=$@

# one first-cut bench at one corner: make bench-ring_core_bands CORNER=slow_1p14V_125C
bench-%: netlists
	tools/bench benches/cells/$*.sp $(CORNER)

# the loop bench at one corner, with its lock figures
loop: netlists
	signoff sim signoff/anitri.toml loop --corner $(CORNER)

# the whole transistor IP from preset release at typical, outside CI (about 50 CPU minutes)
loop-transistor: netlists layout
	signoff sim benches/loop_transistor.toml loop_transistor --corner typ_1p20V_25C --out build/loop_transistor

tune: netlists
	signoff sim signoff/anitri.toml tune --corner $(CORNER)

quad: netlists
	signoff sim signoff/anitri.toml quad --corner $(CORNER)

# closed-loop logic bench on the real-number model
logic:
	python3 benches/logic.py

params:
	python3 model/make_params.py

monitor: netlists
	signoff sim signoff/anitri.toml monitor --corner $(CORNER)

# jitter estimate at the three corners, with the phase-noise plot
noise: netlists
	python3 model/noise_budget.py typ_1p20V_25C slow_1p14V_125C fast_1p26V_m40C

behavioural:
	tools/bench benches/behavioural/loop_behavioural.sp $(CORNER)

# reset test and directed testbenches of the logic, in Icarus
logic-tests:
	rtl/tests/run_reset.sh
	rtl/tests/run_directed.sh

logic-synth:
	mkdir -p build
	yosys -q -p "read_slang rtl/*.sv --top anitri_logic; synth -top anitri_logic; tee -o build/logic_synth.txt stat"

unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

test: netlists layout unit logic-tests
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
