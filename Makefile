# godfia build and checks

SHELL := /bin/bash
CELLS := fia_core tg_switch phase_gen cm_detector gate_bias
NETLISTS := $(CELLS:%=circuits/%.spice)

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

circuits/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh $<

clean:
	rm -rf build
