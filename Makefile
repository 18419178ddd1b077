# Gaurel build and test

CELLS := bias ldo vco pfd charge_pump loop_filter div2_cml div2_tspc div6_tspc out_buffer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists rtl layout test loop logic flow driver model-tables crossings push-transients pairs offset-points \
    clean

RTL := $(sort $(wildcard rtl/*.sv))
CONDITIONS := tt ss_hot ff_cold ss_cold ff_hot ss_hot_rclow ff_cold_rchigh ss_cold_rclow ff_hot_rchigh
BLOCK_DECKS := bias ldo divider out_buffer pfd charge_pump

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and runs started together
# share undo files unless undo stays in memory
.SECONDEXPANSION:
build/netlist/%.spice: circuits/$$*/$$*.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

# the drawn VCO core, with Magic's full DRC on the way
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/vco_simulated.spice

build/layout/vco.gds: layout/vco.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco.tcl < /dev/null

# Magic's flat extraction with the fingers of each device joined again, since one instance a finger made every
# bench on the VCO four times slower
build/layout/vco_simulated.spice: build/layout/vco.gds layout/extract.tcl layout/merge_fingers.py build/netlist/vco.spice
	rm -rf build/layout/extract
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null
	python3 layout/merge_fingers.py build/layout/extract/vco_magic.spice build/netlist/vco.spice $@

# the logic must read cleanly through read_slang, synthesise without latches and lint clean
rtl: build/rtl/gaurel_ctrl.json

RTL_SCRIPT := read_slang $(RTL) --top gaurel_ctrl; hierarchy -top gaurel_ctrl; proc; check -assert; \
    synth -top gaurel_ctrl; select -assert-none t:$$dlatch t:$$_DLATCH_*

build/rtl/gaurel_ctrl.json: $(RTL)
	@mkdir -p $(@D)
	verilator --lint-only -Wall --top-module gaurel_ctrl $(RTL)
	TMPDIR=/tmp yosys -q -l build/rtl/yosys.log -p '$(RTL_SCRIPT); write_json $@'

# the logic bench on its own
logic: rtl
	signoff sim signoff/gaurel.toml logic

# the C bring-up code against the model on its own
driver:
	signoff sim signoff/gaurel.toml driver

# the logic through the stock OpenROAD flow
flow:
	signoff sim signoff/gaurel.toml flow

# generated inputs of the logic bench
model-tables:
	python3 tests/cases/logic_tables.py

# each block bench, the vco bench and the pump with its detector at the codes that the logic picks, at the crossings,
# outside CI; figures go into doc/crossings.rst by hand
DETECTOR_CODES := 10 11 12 13 14 15

crossings: netlists
	for condition in $(CONDITIONS); do \
	    for deck in $(BLOCK_DECKS); do \
	        python3 benches/crossing.py $$condition build/xing/$${deck}_$$condition --deck benches/$$deck.sp || exit 1; \
	    done; \
	    GAUREL_VCO_GAINS=1 python3 benches/crossing.py $$condition build/xing/vco_$$condition python3 benches/vco.py \
	        || exit 1; \
	    python3 benches/crossing.py $$condition build/xing/detector_$$condition -- python3 benches/pump.py \
	        --codes $(DETECTOR_CODES) --sessions 2 || exit 1; \
	done

# the loop bench at typical (about 24 CPU minutes), with its figures, the lock transient and the phase step
loop: netlists layout
	signoff sim signoff/gaurel.toml loop --corner tt
	python3 doc/plots.py lock build/signoff/gaurel.sim.loop/spec/loop/tt doc/lock_transient_tt.png
	python3 doc/plots.py step build/signoff/gaurel.sim.loop/spec/loop/tt doc/step_tt.png

# the 100 kHz and 1 MHz rail ripples as transients at typical, hours long; the log is recorded in the README
push-transients: netlists layout
	GAUREL_PUSH_TRANSIENTS=1 signoff sim signoff/gaurel.toml push --corner tt

# the +/-100 ps pairs on the whole transistor loop (about 35 CPU minutes a corner), outside CI; figures go into
# doc/loop_pairs.rst by hand
pairs: netlists layout
	for corner in tt ss_hot ff_cold; do \
	    python3 benches/crossing.py $$corner build/pairs/$$corner python3 benches/pair.py || exit 1; \
	done

# the vco bench with its 20 mV pairs on the bands that can lock and vtune's load and gate lag, at the sign-off
# corners one at a time (about 10 to 21 CPU minutes each), outside CI; figures go into doc/ by hand
.PHONY: vco-gains
VCO_GAIN_CORNERS := tt ss_hot ff_cold

vco-gains: netlists layout
	for corner in $(VCO_GAIN_CORNERS); do \
	    GAUREL_VCO_GAINS=1 signoff sim signoff/gaurel.toml vco --corner $$corner --out build/vco_gains/$$corner \
	        || exit 1; \
	    echo "vco bench with gains at $$corner:"; \
	    cat build/vco_gains/$$corner/spec/vco/$$corner/command.log; \
	done

# the whole loop on transistors at ss_hot at two references whose lock points lie near 1.1 V, where the pump and
# detector are least matched, and at the model sweep's worst settled offset at each corner (static_offset_worst_fref_mhz
# of the model bench runs of 2026-12-24), about 25 to 36 CPU minutes each, outside CI; figures go into
# doc/crossings.rst by hand
OFFSET_POINTS := ss_hot:100.80e6 ss_hot:99.50e6 tt:98.10e6 ss_hot:100.20e6 ff_cold:100.65e6

offset-points: netlists layout
	for point in $(OFFSET_POINTS); do \
	    corner=$${point%%:*}; fref=$${point#*:}; \
	    python3 benches/crossing.py $$corner build/offset/$${corner}_$$fref --fref $$fref -- python3 benches/loop.py \
	        || exit 1; \
	done

# what CI runs
test: netlists rtl layout
	@mkdir -p build
	# the unit tests and the drawn VCO's short configuration run beside the long one, below the loop bench's
	# priority, and their logs follow it
	status=0; \
	nice -n 5 python3 -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	nice -n 5 signoff run signoff/gaurel_vco.toml > build/signoff_vco.log 2>&1 & vco=$$!; \
	signoff run signoff/gaurel.toml || status=1; \
	wait $$tests || status=1; \
	wait $$vco || status=1; \
	cat build/pytest.log build/signoff_vco.log; \
	exit $$status

clean:
	rm -rf build
