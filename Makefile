# Gaurel build and test

CELLS := bias ldo vco pfd charge_pump loop_filter div2_cml div2_tspc div6_tspc out_buffer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists test loop push-transients clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and runs started together
# share undo files unless undo stays in memory
.SECONDEXPANSION:
build/netlist/%.spice: circuits/$$*/$$*.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

# the loop at typical, with its figures and the lock transient
loop: netlists
	signoff sim signoff/gaurel.toml loop --corner tt
	python3 doc/plots.py lock build/signoff/gaurel.sim.loop/spec/loop/tt doc/lock_transient_tt.png

# the 100 kHz and 1 MHz rail ripples as transients at typical, hours long; the log is recorded in the README
push-transients: netlists
	GAUREL_PUSH_TRANSIENTS=1 signoff sim signoff/gaurel.toml push --corner tt

# what CI runs
test: netlists
	python3 -m pytest -q tests
	signoff run signoff/gaurel.toml

clean:
	rm -rf build
