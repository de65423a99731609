# godfia build and checks

SHELL := /bin/bash
CELLS := fia_core tg_switch boot_switch phase_gen cm_detector gate_bias
NETLISTS := $(CELLS:%=circuits/%.spice)
CORNERS := tt ss_cold ff_hot
CONFIG := signoff/godfia.toml

.PHONY: all netlists test signoff sim $(RUNS) clean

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

# design-review runs at every corner, recorded in doc/; the deck is the target with underscores
RUNS := ron-sweep gate-bias-op phase-timing authority cres-sweep bias-cm-step

$(RUNS): netlists
	for corner in $(CORNERS); do scripts/run_deck.sh runs/$(subst -,_,$@).sp $$corner; done

clean:
	rm -rf build
