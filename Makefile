# godfia build and checks

SHELL := /bin/bash
CELLS := fia_core tg_switch boot_switch phase_gen cm_detector gate_bias
NETLISTS := $(CELLS:%=circuits/%.spice)
CORNERS := tt ss_cold ff_hot
CONFIG := signoff/godfia.toml

.PHONY: all netlists test signoff sim ron-sweep gate-bias-op phase-timing authority clean

all: netlists

netlists: $(NETLISTS)

circuits/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh $<

test:
	python3 -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

# one bench at one corner while designing: make sim BENCH=gain CORNER=tt
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

# design-review runs, recorded in doc/
ron-sweep: netlists
	for corner in $(CORNERS); do scripts/run_deck.sh runs/ron_sweep.sp $$corner; done

gate-bias-op: netlists
	for corner in $(CORNERS); do scripts/run_deck.sh runs/gate_bias_op.sp $$corner; done

phase-timing: netlists
	for corner in $(CORNERS); do scripts/run_deck.sh runs/phase_timing.sp $$corner; done

authority: netlists
	for corner in $(CORNERS); do scripts/run_deck.sh runs/authority.sp $$corner; done

clean:
	rm -rf build
