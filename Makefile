# godfia build and checks

SHELL := /bin/bash
CELLS := fia_core tg_switch boot_switch phase_gen cm_detector gate_bias
NETLISTS := $(CELLS:%=circuits/%.spice)
CORNERS := tt ss_cold ff_hot
CONFIG := signoff/godfia.toml
RUNS := ron-sweep gate-bias-op phase-timing authority cres-sweep bias-cm-step
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layout layout-png test signoff sim logic flow $(RUNS) track-idle-gain input-cm-step power-blocks mode-change clock-pause crossings clean

all: netlists

netlists: $(NETLISTS)

circuits/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh $<

# the FIA core and CRES array, drawn by one Magic script in batch (never committed: build/ and *.gds are ignored)
layout: build/gds/fia_core.gds

build/gds/fia_core.gds: layout/fia_core.tcl
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fia_core.tcl < /dev/null > build/gds/fia_core.log 2>&1 || true
	@grep -q "fia_core.tcl: wrote" build/gds/fia_core.log && test -s $@ || { cat build/gds/fia_core.log; echo "make layout: Magic did not write $@" >&2; exit 1; }

# the committed picture of the layout, doc/fia_core_layout.png, is generated here and only here
layout-png: layout
	python3 scripts/layout_png.py build/gds/fia_core.gds doc/fia_core_layout.png 900

test:
	python3 -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

# one bench at one corner while designing: make sim BENCH=gain CORNER=tt
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

# gain-control logic: the self-checking testbench and the reset test, then the stock flow
logic:
	tb/run.sh bench
	tb/run.sh reset

flow:
	flow/run.sh

# design-review runs at every corner, recorded in doc/; the deck is the target with underscores
$(RUNS): netlists
	for corner in $(CORNERS); do scripts/run_deck.sh runs/$(subst -,_,$@).sp $$corner; done

# gain after idle runs of 10 and 100 cycles at every setting, slow corner, recorded in doc/track.rst
SETTINGS := 0 1 2 3 4
track-idle-gain: netlists
	mkdir -p build/decks
	for s in $(SETTINGS); do sed 's/^\.param setting=4/.param setting='$$s'/' runs/track_idle_gain.sp > build/decks/track_idle_gain_$$s.sp; done
	for s in $(SETTINGS); do echo build/decks/track_idle_gain_$$s.sp ss_cold; done | xargs -P 5 -n 2 scripts/run_deck.sh
	for s in $(SETTINGS); do python3 benches/sampled.py track_idle --dir build/runs/track_idle_gain_$${s}_ss_cold; done

# supply power of each block at maximum gain, tt, recorded in the datasheet
power-blocks: netlists
	python3 runs/power_blocks.py
	scripts/run_deck.sh build/decks/power_blocks.sp tt

# rail-to-rail input common-mode steps, recorded in doc/gate_bias.rst
input-cm-step: netlists
	for corner in ss_cold ff_hot; do echo runs/input_cm_step.sp $$corner; done | xargs -P 2 -n 2 scripts/run_deck.sh
	for corner in ss_cold ff_hot; do python3 benches/sampled.py cm_step --dir build/runs/input_cm_step_$$corner; done

# gain code and track request changed through gain_ctrl at five instants of the cycle, every
# corner, recorded on the Mode change page of doc/
# The rise of phi1 into the cycle, and after an idle cycle, places the changes at each corner.
MODE_TIMING_tt := phi1_rise=0.923n phi1_rise_idle=0.513n
MODE_TIMING_ss_cold := phi1_rise=1.463n phi1_rise_idle=0.804n
MODE_TIMING_ff_hot := phi1_rise=0.663n phi1_rise_idle=0.371n

mode-change: netlists
	printf '%s\n' $(foreach corner,$(CORNERS),"$(corner) $(MODE_TIMING_$(corner))") | \
	  xargs -P 3 -L 1 scripts/run_deck.sh runs/mode_change.sp
	grep -H -E "gmin stepping completed|source stepping completed|Transient op" build/runs/mode_change_*/run.log
	for corner in $(CORNERS); do python3 benches/sampled.py mode_change --dir build/runs/mode_change_$$corner || exit 1; done

# the function bench with a 1 ms clock pause at ff_hot, beside the function bench itself, recorded
# on the Clock pause page of doc/
clock-pause: netlists
	printf '%s\n' benches/function.sp runs/clock_pause.sp | xargs -P 2 -I {} scripts/run_deck.sh {} ff_hot
	python3 benches/sampled.py clock_pause --dir build/runs/clock_pause_ff_hot --reference build/runs/function_ff_hot

# each block's shortest bench once at the crossings of the corners, recorded in doc/crossings.rst
CROSSINGS := ss_hot ff_lowv ff_cold ss_bcs ff_wcs
CROSSING_DECKS := runs/phase_timing.sp benches/startup.sp runs/ron_sweep.sp benches/core.sp benches/gain.sp

crossings: netlists
	for corner in $(CROSSINGS); do for deck in $(CROSSING_DECKS); do echo "$$deck $$corner"; done; done | \
	  xargs -P 3 -n 2 scripts/run_deck.sh > build/crossings.log 2>&1 || { tail -40 build/crossings.log; exit 1; }
	for corner in $(CROSSINGS); do python3 benches/sampled.py gain --dir build/runs/gain_$$corner; done
	grep -E "^[a-z_0-9]+ = |run_deck" build/crossings.log

clean:
	rm -rf build
